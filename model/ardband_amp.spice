* behavioural stand-in for the transistor subcircuit, with the same pins
.subckt ardband_amp vdd vss in_p in_n out_p out_n range_lo pd
nbehaviour vdd vss in_p in_n out_p out_n range_lo pd ardband_amp_behaviour
.ends ardband_amp

.model ardband_amp_behaviour ardband_amp
+ gain_hi={gain_hi} pole_hi={pole_hi} quality_hi={quality_hi} zero_hi={zero_hi}
+ rin_hi={rin_hi} cin_hi={cin_hi} rin_common_hi={rin_common_hi} cin_common_hi={cin_common_hi}
+ rout_hi={rout_hi} cout_hi={cout_hi} swing_hi={swing_hi}
+ noise_white_hi={noise_white_hi} noise_flicker_hi={noise_flicker_hi} noise_exponent_hi={noise_exponent_hi} supply_current_hi={supply_current_hi}
+ gain_lo={gain_lo} pole_lo={pole_lo} quality_lo={quality_lo} zero_lo={zero_lo}
+ rin_lo={rin_lo} cin_lo={cin_lo} rin_common_lo={rin_common_lo} cin_common_lo={cin_common_lo}
+ rout_lo={rout_lo} cout_lo={cout_lo} swing_lo={swing_lo}
+ noise_white_lo={noise_white_lo} noise_flicker_lo={noise_flicker_lo} noise_exponent_lo={noise_exponent_lo} supply_current_lo={supply_current_lo}
+ input_common={input_common} output_common={output_common} supply_current_pd={supply_current_pd}
