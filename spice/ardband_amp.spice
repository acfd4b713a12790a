.subckt ardband_amp vdd vss in_p in_n out_p out_n range_lo pd
xbias vdd vss vbn vbp pd bias_gm
xinput vdd vss in_p in_n in_p in_n d1_p d1_n vbn vbp pd input_stage
xgain vdd vss d1_p d1_n d2_p d2_n vbn range_lo gain_stage
xdriver vdd vss d2_p d2_n out_p out_n vbn pd output_driver
.ends ardband_amp
