`include "constants.vams"
`include "disciplines.vams"

module ardband_amp(vdd, vss, in_p, in_n, out_p, out_n, range_lo, pd);
    inout vdd, vss, in_p, in_n, out_p, out_n;
    input range_lo, pd;
    electrical vdd, vss, in_p, in_n, out_p, out_n, range_lo, pd;
    electrical input_noisy, section, slope;

    // high range
    parameter real gain_hi = 6.7 from (0:inf);
    parameter real pole_hi = 2.5e9 from (0:inf);
    parameter real quality_hi = 0.6 from (0:inf);
    parameter real zero_hi = 20e9 from (-inf:inf) exclude 0;
    parameter real rin_hi = 50 from (0:inf);
    parameter real cin_hi = 0.3e-12 from [0:inf);
    parameter real rin_common_hi = 400 from (0:inf);
    parameter real cin_common_hi = 0.6e-12 from [0:inf);
    parameter real rout_hi = 50 from (0:inf);
    parameter real cout_hi = 0.1e-12 from [0:inf);
    parameter real swing_hi = 0.5 from (0:inf);
    parameter real noise_white_hi = 1e-18 from [0:inf);
    parameter real noise_flicker_hi = 0 from [0:inf);
    parameter real noise_exponent_hi = 1 from (0:inf);
    parameter real supply_current_hi = 20e-3 from [0:inf);

    // low range
    parameter real gain_lo = 2.1 from (0:inf);
    parameter real pole_lo = 3.5e9 from (0:inf);
    parameter real quality_lo = 0.6 from (0:inf);
    parameter real zero_lo = 20e9 from (-inf:inf) exclude 0;
    parameter real rin_lo = 50 from (0:inf);
    parameter real cin_lo = 0.3e-12 from [0:inf);
    parameter real rin_common_lo = 400 from (0:inf);
    parameter real cin_common_lo = 0.6e-12 from [0:inf);
    parameter real rout_lo = 50 from (0:inf);
    parameter real cout_lo = 0.1e-12 from [0:inf);
    parameter real swing_lo = 0.5 from (0:inf);
    parameter real noise_white_lo = 1e-18 from [0:inf);
    parameter real noise_flicker_lo = 0 from [0:inf);
    parameter real noise_exponent_lo = 1 from (0:inf);
    parameter real supply_current_lo = 20e-3 from [0:inf);

    // common to both ranges
    parameter real input_common = 0.9;
    parameter real output_common = 0.9;
    parameter real range_width = 0.05 from (0:inf);

    // powered down
    parameter real supply_current_pd = 1e-9 from [0:inf);

    real select, awake, gain, pole_frequency, quality, zero_frequency;
    real rin, cin, rin_common, cin_common, rout, cout, swing, noise_white, noise_flicker, noise_exponent, supply_current;
    real input_difference, input_level;
    real drive;

    analog begin
        // range_lo is a level, read against half the supply
        select = 0.5 * (1.0 + tanh((V(range_lo, vss) - 0.5 * V(vdd, vss)) / range_width));

        // pd is read the same way. Powered down, the pins keep only their
        // capacitance. The wake itself is not modelled.
        awake = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / range_width));

        gain = gain_hi + select * (gain_lo - gain_hi);
        pole_frequency = pole_hi + select * (pole_lo - pole_hi);
        quality = quality_hi + select * (quality_lo - quality_hi);
        zero_frequency = zero_hi + select * (zero_lo - zero_hi);
        rin = rin_hi + select * (rin_lo - rin_hi);
        cin = cin_hi + select * (cin_lo - cin_hi);
        rin_common = rin_common_hi + select * (rin_common_lo - rin_common_hi);
        cin_common = cin_common_hi + select * (cin_common_lo - cin_common_hi);
        rout = rout_hi + select * (rout_lo - rout_hi);
        cout = cout_hi + select * (cout_lo - cout_hi);
        swing = swing_hi + select * (swing_lo - swing_hi);
        noise_white = noise_white_hi + select * (noise_white_lo - noise_white_hi);
        noise_flicker = noise_flicker_hi + select * (noise_flicker_lo - noise_flicker_hi);
        noise_exponent = noise_exponent_hi + select * (noise_exponent_lo - noise_exponent_hi);
        supply_current = supply_current_hi + select * (supply_current_lo - supply_current_hi);

        // input port as a differential and a common-mode half circuit, each side
        input_difference = 0.5 * V(in_p, in_n);
        input_level = 0.5 * (V(in_p, vss) + V(in_n, vss)) - input_common;
        I(in_p, vss) <+ awake * (input_level / rin_common + input_difference / rin);
        I(in_n, vss) <+ awake * (input_level / rin_common - input_difference / rin);

        // The charges go under one ddt. A coefficient times ddt of a variable
        // gets implicit equations in OpenVAF, which stalled the compression run.
        I(in_p, vss) <+ ddt(cin_common * input_level + cin * input_difference);
        I(in_n, vss) <+ ddt(cin_common * input_level - cin * input_difference);

        // input-referred noise on a unit-resistance node
        I(input_noisy) <+ V(input_noisy) - V(in_p, in_n);
        I(input_noisy) <+ white_noise(noise_white, "white");
        I(input_noisy) <+ flicker_noise(noise_flicker, noise_exponent, "flicker");

        // The pole pair is two first-order equations, slope being the
        // section's derivative over 2 pi pole. Each coefficient goes under
        // its ddt, as the charges do, so that the equations stay explicit.
        I(slope) <+ V(slope) - ddt(V(section) / (`M_TWO_PI * pole_frequency));

        // gain and the zero into the pole pair
        I(section) <+ V(section) + V(slope) / quality + ddt(V(slope) / (`M_TWO_PI * pole_frequency));
        I(section) <+ -gain * V(input_noisy) - ddt(gain * V(input_noisy) / (`M_TWO_PI * zero_frequency));

        // soft limit of the differential output drive
        drive = swing * tanh(V(section) / swing);

        // output port, each side, as a Thevenin source
        I(out_p, vss) <+ awake * (V(out_p, vss) - output_common - 0.5 * drive) / rout + ddt(cout * V(out_p, vss));
        I(out_n, vss) <+ awake * (V(out_n, vss) - output_common + 0.5 * drive) / rout + ddt(cout * V(out_n, vss));

        I(vdd, vss) <+ awake * supply_current + (1.0 - awake) * supply_current_pd;
    end
endmodule
