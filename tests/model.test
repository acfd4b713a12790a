package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model sweep.tcl]
source [file join $root tests cases synthetic.tcl]
synthetic::workspace

# the compiled model must exist, make test builds it first
test model-0.1 {the compiled model is there} -body {
    file exists $bench::osdi
} -result 1

# a complex pole pair in the high range and two real poles in the low one
set high [dict create gain 6.8 pole 3.2e9 quality 0.75 zero -9e9 \
    rin 47.0 cin 0.25e-12 rin_common 420.0 cin_common 0.6e-12 rout 48.0 cout 60e-15 swing 0.6 \
    noise_white 0.8e-18 noise_flicker 2e-12 noise_exponent 0.8 \
    supply_current 0.02 input_common 1.3 output_common 0.6 standby_current 3e-9]
set low [dict create gain 2.2 pole 5.6e9 quality 0.35 zero 20e9 \
    rin 52.0 cin 0.3e-12 rin_common 380.0 cin_common 0.45e-12 rout 45.0 cout 100e-15 swing 0.16 \
    noise_white 1.2e-18 noise_flicker 0.0 noise_exponent 1.0 \
    supply_current 0.021 input_common 1.3 output_common 0.6 standby_current 3e-9]

set folder [synthetic::folder model]
set parameters [file join $folder parameters.spice]
fit::write $parameters test 1.8 $high $low

# a bench deck through the model, run in its own folder
proc through_model {bench range {extra {}} {set {}}} {
    global folder parameters
    if {$set eq ""} {
        set set $parameters
    }
    set level [expr {$range eq "hi" ? 0 : 1}]
    set directory [file join $folder $bench.$range.[file rootname [file tail $set]]]
    bench::simulate [list $directory $bench \
        [bench::model_deck $bench $set ".param vdd=1.8 range_lo=$level $extra"]]
    return $directory
}

proc s21_worst {directory model} {
    set data [sp::load $directory]
    set worst 0.0
    set phase 0.0
    foreach f [dict get $data frequency] value [dict get $data s21] {
        set expected [fit::s21 $f $model]
        set worst [expr {max($worst, abs([sp::decibel [complex::magnitude $value]]
                                         - [sp::decibel [complex::magnitude $expected]]))}]
        set turn [complex::phase [complex::divide $value $expected]]
        set phase [expr {max($phase, abs($turn) * 180.0 / acos(-1))}]
    }
    list $worst $phase
}

set sp_high [through_model sp hi]
set sp_low [through_model sp lo]

test model-1.1 {high range S21 follows the fit's equations within 0.01 dB and 0.5 degree} -body {
    lassign [s21_worst $sp_high $high] magnitude phase
    list [expr {$magnitude < 0.01}] [expr {$phase < 0.5}]
} -result {1 1}

test model-1.2 {low range S21 follows the fit's equations within 0.01 dB and 0.5 degree} -body {
    lassign [s21_worst $sp_low $low] magnitude phase
    list [expr {$magnitude < 0.01}] [expr {$phase < 0.5}]
} -result {1 1}

# a pair that peaks by about 3.5 dB, and the same pair's quality halved
set peaked [dict replace $high quality 1.4]
set peaked_parameters [file join $folder peaked.spice]
fit::write $peaked_parameters test 1.8 $peaked $low
set sp_peaked [through_model sp hi {} $peaked_parameters]

test model-1.10 {a peaked pair follows the fit's equations within 0.01 dB and 0.5 degree} -body {
    lassign [s21_worst $sp_peaked $peaked] magnitude phase
    list [expr {$magnitude < 0.01}] [expr {$phase < 0.5}]
} -result {1 1}

test model-1.11 {the peaked run is not the pair of half its quality} -body {
    lassign [s21_worst $sp_peaked [dict replace $high quality 0.7]] magnitude phase
    expr {$magnitude > 1.0}
} -result 1

test model-1.3 {range_lo selects the parameter set, not the other one} -body {
    lassign [s21_worst $sp_low $high] magnitude phase
    expr {$magnitude > 3.0}
} -result 1

# fitting the model's own response gives its parameters back, the
# differential input apart from a common mode nine times its resistance
test model-1.4 {S11 gives the differential input port back within 1 %} -body {
    set data [sp::load $sp_high]
    lassign [fit::port [dict get $data frequency] [dict get $data s11] 0.0] rin cin
    list [expr {abs($rin / 47.0 - 1) < 0.01}] [expr {abs($cin / 0.25e-12 - 1) < 0.01}]
} -result {1 1}

test model-1.5 {S22 gives the output port back within 1 %} -body {
    set data [sp::load $sp_high]
    lassign [fit::port [dict get $data frequency] [dict get $data s22] $fit::pad] rout cout
    list [expr {abs($rout / 48.0 - 1) < 0.01}] [expr {abs($cout / 60e-15 - 1) < 0.01}]
} -result {1 1}

# largest magnitude and phase error of the common-mode input against R and C
proc common_mode_worst {directory model} {
    lassign [bench::common_mode $directory] frequency pins
    set worst 0.0
    set phase 0.0
    foreach f $frequency value $pins {
        set ratio [complex::divide $value [fit::parallel $f [dict get $model rin_common] \
            [dict get $model cin_common]]]
        set worst [expr {max($worst, abs([complex::magnitude $ratio] - 1.0))}]
        set phase [expr {max($phase, abs([complex::phase $ratio]) * 180.0 / acos(-1))}]
    }
    list $worst $phase
}

set common_high [through_model common_mode hi]
set common_low [through_model common_mode lo]

test model-1.6 {high range common-mode input follows its R and C within 0.1 % and 0.1 degree} -body {
    lassign [common_mode_worst $common_high $high] magnitude phase
    list [expr {$magnitude < 1e-3}] [expr {$phase < 0.1}]
} -result {1 1}

test model-1.7 {low range common-mode input follows its R and C within 0.1 % and 0.1 degree} -body {
    lassign [common_mode_worst $common_low $low] magnitude phase
    list [expr {$magnitude < 1e-3}] [expr {$phase < 0.1}]
} -result {1 1}

test model-1.8 {range_lo selects the common-mode set, not the other one} -body {
    lassign [common_mode_worst $common_low $high] magnitude phase
    expr {$magnitude > 0.05}
} -result 1

test model-1.9 {the common-mode run gives R and C back within 1 %} -body {
    lassign [fit::common_mode_load $common_high] frequency reflection
    lassign [fit::port $frequency $reflection 0.0] resistance capacitance
    list [expr {abs($resistance / 420.0 - 1) < 0.01}] [expr {abs($capacitance / 0.6e-12 - 1) < 0.01}]
} -result {1 1}

# output noise at the load port with noiseless bench resistors
test model-2.1 {input-referred noise appears at the output through the drive and the output divider} -body {
    set data [sp::load $sp_high]
    set worst 0.0
    foreach f {1e8 5e8 1e9} {
        set output [table::interpolate [dict get $data noise_frequency] [dict get $data noise] $f]
        dict with high {}
        set density [expr {sqrt($noise_white + $noise_flicker * $f ** -$noise_exponent)}]
        set expected [expr {$density * [complex::magnitude [fit::transfer $f $gain $pole $quality $zero]]
                            * [complex::magnitude [fit::output_divider $f $rout $cout]]}]
        set worst [expr {max($worst, abs($output / $expected - 1.0))}]
    }
    expr {$worst < 0.02}
} -result 1

# the tanh limit, swept in 1 dB steps so the interpolation stays under 0.03 dB
proc expected_output_dbm {model} {
    dict with model {}
    set point [fit::tanh_compression_point]
    set port [expr {$swing * [fit::tanh_fundamental $point]
                    * [complex::magnitude [fit::output_divider 100e6 $rout $cout]]}]
    expr {10.0 * log10($port * $port / 200.0 / 1e-3)}
}

test model-3.1 {high range output P1dB where the limit puts it, within 0.1 dB} -body {
    set directory [through_model compression hi "level_step=1"]
    set point [compression::point [compression::load $directory]]
    expr {abs([dict get $point output_dbm] - [expected_output_dbm $high]) < 0.1}
} -result 1

test model-3.2 {low range output P1dB where the limit puts it, within 0.1 dB} -body {
    set directory [through_model compression lo "level_step=1"]
    set point [compression::point [compression::load $directory]]
    expr {abs([dict get $point output_dbm] - [expected_output_dbm $low]) < 0.1}
} -result 1

test model-4.1 {supply current and pin levels are the fitted ones} -body {
    set directory [through_model noise hi]
    set values [fit::log_values [file join $directory noise.log] \
        {supply_current input_common output_common standby_current}]
    list [expr {abs([dict get $values supply_current] - 0.02) < 1e-9}] \
        [expr {abs([dict get $values input_common] - 1.3) < 1e-6}] \
        [expr {abs([dict get $values output_common] - 0.6) < 1e-6}] \
        [expr {abs([dict get $values standby_current] - 3e-9) < 1e-12}]
} -result {1 1 1 1}

# powered down, each output pin pulled 0.3 V off its level through 50 ohm
proc standby_outputs {level} {
    global folder parameters
    set directory [file join $folder standby.$level]
    set text [join [list "model powered down" \
        ".include [file join $bench::root model ardband_amp.spice]" ".include $parameters" \
        "vsupply vdd 0 1.8" "vpd pd 0 $level" \
        "xdut vdd 0 in_p in_n out_p out_n 0 pd ardband_amp" \
        "rin_p in_p 0 50" "rin_n in_n 0 50" \
        "rout_p out_p drive 50" "rout_n out_n drive 50" "vdrive drive 0 0.9" \
        ".control" "pre_osdi $bench::osdi" "op" \
        "let output_current = abs(i(vdrive))" "echo \"output_current = \$&output_current\"" \
        ".endc" ".end"] \n]
    bench::simulate [list $directory standby $text]
    dict get [fit::log_values [file join $directory standby.log] output_current] output_current
}

test model-4.2 {powered down, the outputs drive nothing} -body {
    list [expr {[standby_outputs 1.8] < 1e-9}] [expr {[standby_outputs 0] > 1e-3}]
} -result {1 1}

# A zero at 80 GHz with no output capacitance stalled the eye deck's
# supply ramp while the pole pair's coefficients stood outside their ddt.
set stiff_parameters [file join $folder stiff.spice]
fit::write $stiff_parameters test 1.8 [dict replace $high cout 0.0 zero -8e10] $low

test model-5.1 {the eye deck runs through a distant zero and no output capacitance} -body {
    set directory [through_model eye hi "emf=0.04" $stiff_parameters]
    set figures [sweep::eye_figures $directory 0.04]
    expr {[dict get $figures height_db] > 10.0}
} -result 1

synthetic::cleanup
cleanupTests
