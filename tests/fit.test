package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root tests cases synthetic.tcl]
synthetic::workspace

set pi [expr {acos(-1)}]
set grid [synthetic::grid 10e6 10e9 50]

# a model in the fit's own units, a complex pole pair with a zero in the
# right half-plane
set reference [dict create gain 6.8 pole 3.2e9 quality 0.75 zero -9e9 \
    rin 47.0 cin 0.25e-12 rin_common 420.0 cin_common 0.6e-12 rout 48.0 cout 60e-15 \
    noise_white 0.8e-18 noise_flicker 2e-12 noise_exponent 0.8 swing 0.3 \
    supply_current 0.02 input_common 1.3 output_common 0.6 standby_current 3e-9]

proc reflection {impedance} {
    complex::divide [complex::subtract $impedance {100.0 0.0}] [complex::add $impedance {100.0 0.0}]
}

# differential port impedance, coupling capacitor included
proc port_impedance {f resistance capacitance shunt} {
    set pin [complex::divide {1.0 0.0} [list [expr {1.0 / $resistance}] \
        [expr {2.0 * acos(-1) * $f * ($capacitance + $shunt)}]]]
    complex::scale [complex::add $pin [fit::coupling_impedance $f]] 2.0
}

# the common-mode deck's table, each side a resistance and a capacitance
# behind 50 ohm and the coupling capacitor, driven by ec
proc common_mode_file {directory p_side n_side {ec {0.5 0.0}}} {
    global grid
    foreach side {p n} values [list $p_side $n_side] {
        lassign $values resistance capacitance
        set $side [lmap f $grid {
            set port [complex::add [fit::parallel $f $resistance $capacitance] [fit::coupling_impedance $f]]
            complex::multiply $ec [complex::divide $port [complex::add $port {50.0 0.0}]]
        }]
    }
    synthetic::write [file join $directory common_mode.txt] frequency $grid \
        [list ec complex [synthetic::constant $grid $ec] vin_p complex $p vin_n complex $n]
}

# a run folder as the transistor decks leave it, from a model, with s21
# multiplied by shape where given
proc run_folder {name model {shape {}}} {
    global grid pi
    set directory [synthetic::folder $name]
    dict with model {}

    set s21 [lmap f $grid {fit::s21 $f $model}]
    if {$shape ne ""} {
        set s21 [synthetic::product $s21 $shape]
    }
    set s11 [lmap f $grid {reflection [port_impedance $f $rin $cin 0.0]}]
    set s22 [lmap f $grid {reflection [port_impedance $f $rout $cout $fit::pad]}]
    set s12 [synthetic::constant $grid {1e-4 0.0}]
    synthetic::sp_files $directory $grid $s11 $s21 $s12 $s22
    common_mode_file $directory [list $rin_common $cin_common] [list $rin_common $cin_common]

    # noise: pin-to-port gain and the output density it makes
    set noise_grid [synthetic::grid 10e3 1e9 10]
    set vin {0.5 0.0}
    set vout [lmap f $noise_grid {
        complex::multiply $vin [complex::multiply [fit::transfer $f $gain $pole $quality $zero] \
            [fit::output_divider $f $rout $cout]]
    }]
    set output [lmap f $noise_grid value $vout {
        expr {sqrt($noise_white + $noise_flicker * $f ** -$noise_exponent)
              * [complex::magnitude $value] / [complex::magnitude $vin]}
    }]
    synthetic::write [file join $directory noise_gain.txt] frequency $noise_grid \
        [list vin complex [synthetic::constant $noise_grid $vin] vout complex $vout]
    synthetic::write [file join $directory noise_output.txt] frequency $noise_grid \
        [list onoise_spectrum real $output]

    # compression at 100 MHz, the tanh after the linear part
    set f 100e6
    set linear [expr {[complex::magnitude [fit::input_divider $f $rin $cin]]
                      * [complex::magnitude [fit::transfer $f $gain $pole $quality $zero]]}]
    set divider [complex::magnitude [fit::output_divider $f $rout $cout]]
    set step 0
    for {set level -40} {$level <= 0} {incr level 2} {
        set emf [expr {sqrt(800.0 * 1e-3 * 10.0 ** ($level / 10.0))}]
        set time {}
        set ed {}
        set out {}
        for {set k 0} {$k <= 2000} {incr k} {
            set t [expr {20e-9 + $k * 10e-12}]
            set phase [expr {2.0 * $pi * $f * $t}]
            lappend time $t
            lappend ed [expr {$emf * sin($phase)}]
            lappend out [expr {$divider * $swing * tanh($linear * $emf * sin($phase) / $swing)}]
        }
        synthetic::write [file join $directory compression_$step] time $time \
            [list ed real $ed vout real $out]
        incr step
    }

    set channel [open [file join $directory noise.log] w]
    puts $channel "supply_current = $supply_current"
    puts $channel "input_common = $input_common"
    puts $channel "output_common = $output_common"
    puts $channel "standby_current = $standby_current"
    close $channel
    return $directory
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

set recovered [fit::range [run_folder recovered $reference]]

test fit-1.1 {gain, pole pair and zero recovered within 1 %} -body {
    lmap name {gain pole quality zero} {
        expr {[relative [dict get $recovered $name] [dict get $reference $name]] < 0.01}
    }
} -result {1 1 1 1}

test fit-1.2 {port resistances and capacitances recovered within 1 %} -body {
    lmap name {rin cin rin_common cin_common rout cout} {
        expr {[relative [dict get $recovered $name] [dict get $reference $name]] < 0.01}
    }
} -result {1 1 1 1 1 1}

test fit-1.3 {white and flicker noise recovered within 1 %} -body {
    lmap name {noise_white noise_flicker noise_exponent} {
        expr {[relative [dict get $recovered $name] [dict get $reference $name]] < 0.01}
    }
} -result {1 1 1}

test fit-1.4 {tanh limit recovered within 1 %} -body {
    expr {[relative [dict get $recovered swing] [dict get $reference swing]] < 0.01}
} -result 1

test fit-1.5 {operating point carried over} -body {
    lmap name {supply_current input_common output_common standby_current} {
        expr {[dict get $recovered $name] == [dict get $reference $name]}
    }
} -result {1 1 1 1}

test fit-1.6 {a response that the form follows has a small error} -body {
    expr {[dict get $recovered s21_error_db] < 0.01}
} -result 1

test fit-1.7 {a zero in the left half-plane keeps its sign} -body {
    set model [dict replace $reference zero 12e9]
    set fitted [fit::range [run_folder left $model]]
    list [expr {[dict get $fitted zero] > 0}] [expr {[relative [dict get $fitted zero] 12e9] < 0.01}]
} -result {1 1}

test fit-1.8 {a doubled gain is not recovered as the reference} -body {
    set fitted [fit::range [run_folder doubled [dict replace $reference gain 13.6]]]
    expr {[relative [dict get $fitted gain] [dict get $reference gain]] < 0.01}
} -result 0

# the transfer fit alone, on S21 built from a model through its ports
proc transfer_only {model} {
    global grid
    dict with model {}
    set s21 [lmap f $grid {fit::s21 $f $model}]
    fit::transfer_fit $grid $s21 $rin $cin $rout $cout
}

proc all_within {fitted model names} {
    set good 1
    foreach name $names {
        if {[relative [dict get $fitted $name] [dict get $model $name]] >= 0.01} {
            set good 0
        }
    }
    return $good
}

# Real poles at 2.4 and 7.5 GHz are a pair at their geometric mean, 4.2426
# GHz, with a quality of sqrt(2.4 x 7.5) / (2.4 + 7.5), 0.42855.
test fit-1.15 {two real poles are a pair of quality under 0.5, in both half-planes of the zero} -body {
    lmap zero {-9e9 12e9} {
        set model [dict replace $reference pole 4.242641e9 quality 0.428550 zero $zero]
        all_within [transfer_only $model] $model {gain pole quality zero}
    }
} -result {1 1}

# a flat pair, a peaked one and pairs that the -3 dB point places low and
# high against the starts, each with both zeros
test fit-1.16 {pole pairs from 0.3 to 1.4 in quality recovered within 1 %} -body {
    set result {}
    foreach {pole quality} {2.2e9 0.3 5e9 0.55 2.6e9 0.95 2.4e9 1.4} {
        foreach zero {-8e9 15e9} {
            set model [dict replace $reference pole $pole quality $quality zero $zero]
            lappend result [all_within [transfer_only $model] $model {gain pole quality zero}]
        }
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

test fit-1.17 {a doubled pole or quality is recovered as doubled, not as the reference} -body {
    set result {}
    foreach {name value} {pole 6.4e9 quality 1.5} {
        set fitted [transfer_only [dict replace $reference $name $value]]
        lappend result [expr {[relative [dict get $fitted $name] $value] < 0.01}] \
            [expr {[relative [dict get $fitted $name] [dict get $reference $name]] < 0.01}]
    }
    return $result
} -result {1 0 1 0}

# At f = pole the pair is j / quality, so H = -j gain quality (1 + j f / zero).
test fit-1.18 {the pair at its own frequency, against its closed form} -body {
    set result {}
    foreach {quality zero} {0.75 -9e9 0.3 12e9} {
        set h [fit::transfer 3.2e9 6.8 3.2e9 $quality $zero]
        set expected [complex::multiply [list 0.0 [expr {-6.8 * $quality}]] [list 1.0 [expr {3.2e9 / $zero}]]]
        lappend result [expr {[complex::magnitude [complex::subtract $h $expected]]
                              < 1e-9 * [complex::magnitude $expected]}]
    }
    return $result
} -result {1 1}

# the pair as two real poles, (1 + j f/2.4e9)(1 + j f/7.5e9), at 1 and 5 GHz
test fit-1.19 {a pair under 0.5 in quality is the product of its two real poles} -body {
    lmap f {1e9 5e9} {
        set h [fit::transfer $f 6.8 4.242641e9 0.428550 -9e9]
        set expected [complex::divide [list 6.8 [expr {-6.8 * $f / 9e9}]] \
            [complex::multiply [list 1.0 [expr {$f / 2.4e9}]] [list 1.0 [expr {$f / 7.5e9}]]]]
        expr {[complex::magnitude [complex::subtract $h $expected]] < 1e-5 * [complex::magnitude $expected]}
    }
} -result {1 1}

# the form's derivatives against central differences, each parameter, both
# half-planes of the zero, below, at and above the pole
test fit-1.20 {the form's slopes agree with its differences within 1e-5} -body {
    set x [list [expr {log(6.8)}] [expr {log(3.2e9)}] [expr {log(0.75)}] [expr {log(9e9)}]]
    set worst 0.0
    foreach side {1 -1} {
        foreach f {3e8 3.2e9 2e10} {
            lassign [fit::form $f $x $side] magnitude phase magnitude_slope phase_slope
            for {set i 0} {$i < 4} {incr i} {
                set up $x
                set down $x
                lset up $i [expr {[lindex $x $i] + 1e-5}]
                lset down $i [expr {[lindex $x $i] - 1e-5}]
                lassign [fit::form $f $up $side] magnitude_up phase_up
                lassign [fit::form $f $down $side] magnitude_down phase_down
                set worst [expr {max($worst,
                    abs(($magnitude_up - $magnitude_down) / 2e-5 - [lindex $magnitude_slope $i]),
                    abs(($phase_up - $phase_down) / 2e-5 - [lindex $phase_slope $i]))}]
            }
        }
    }
    expr {$worst < 1e-5}
} -result 1

test fit-1.21 {the form's magnitude and phase are those of the transfer} -body {
    set result {}
    foreach {quality zero} {0.75 -9e9 0.3 12e9} {
        set side [expr {$zero < 0 ? -1 : 1}]
        set x [list [expr {log(6.8)}] [expr {log(3.2e9)}] [expr {log($quality)}] [expr {log(abs($zero))}]]
        lassign [fit::form 2e9 $x $side] magnitude phase
        set h [fit::transfer 2e9 6.8 3.2e9 $quality $zero]
        lappend result [expr {abs($magnitude - log([complex::magnitude $h])) < 1e-12
                              && abs($phase - [complex::phase $h]) < 1e-12}]
    }
    return $result
} -result {1 1}

test fit-1.9 {a doubled common-mode input is recovered as doubled, the differential input unmoved} -body {
    set model [dict replace $reference rin_common 840.0 cin_common 1.2e-12]
    set fitted [fit::range [run_folder common_doubled $model]]
    list [expr {[relative [dict get $fitted rin_common] 840.0] < 0.01}] \
        [expr {[relative [dict get $fitted cin_common] 1.2e-12] < 0.01}] \
        [expr {[relative [dict get $fitted rin] 47.0] < 0.01}] \
        [expr {[relative [dict get $fitted cin] 0.25e-12] < 0.01}]
} -result {1 1 1 1}

# The sides in parallel are 2 / (1/400 + 1/440) ohm and 0.6 pF, which the
# sum of the currents over the sum of the voltages gives within 0.2 %, where
# either side alone would be 4.5 % and 17 % off.
test fit-1.10 {unequal sides give the two in parallel, in both orders} -body {
    set directory [run_folder unequal $reference]
    set result {}
    foreach {p n} {{400.0 0.5e-12} {440.0 0.7e-12} {440.0 0.7e-12} {400.0 0.5e-12}} {
        common_mode_file $directory $p $n
        set fitted [fit::range $directory]
        lappend result [expr {[relative [dict get $fitted rin_common] 419.047619] < 0.01}] \
            [expr {[relative [dict get $fitted cin_common] 0.6e-12] < 0.01}]
    }
    return $result
} -result {1 1 1 1}

test fit-1.11 {a common-mode input that R and C follow has a small error} -body {
    expr {[dict get $recovered common_mode_error_pct] < 0.01}
} -result 1

# largest impedance error over a band, percent of the reference
set flat [synthetic::constant $grid {400.0 0.0}]

proc ramp {grid from to} {
    set first [expr {log([lindex $grid 0])}]
    set span [expr {log([lindex $grid end]) - $first}]
    lmap f $grid {list [expr {$from + ($to - $from) * (log($f) - $first) / $span}] 0.0}
}

test fit-1.12 {impedance error at either end of the band, and of either sign} -body {
    set rising [ramp $grid 400.0 440.0]
    set falling [ramp $grid 440.0 400.0]
    set low [ramp $grid 360.0 400.0]
    lmap compared [list $rising $falling $low] {
        format %.3f [fit::impedance_error $grid $flat $compared 10e6 10e9]
    }
} -result {10.000 10.000 10.000}

test fit-1.13 {impedance error is relative to the reference, and a doubled impedance reads 100 %} -body {
    set doubled [synthetic::constant $grid {0.0 800.0}]
    list [format %.3f [fit::impedance_error $grid $flat $doubled 10e6 1e9]] \
        [format %.3f [fit::impedance_error $grid $doubled $flat 10e6 1e9]]
} -result {100.000 50.000}

test fit-1.14 {impedance error outside the band is not counted} -body {
    set outside [lmap f $grid value $flat {
        expr {$f > 2e9 ? {4000.0 0.0} : $value}
    }]
    format %.3f [fit::impedance_error $grid $flat $outside 10e6 1e9]
} -result 0.000

# a notch that the form cannot follow: 1 - 0.5 / (1 + j Q (f/f0 - f0/f))
proc notch {grid center depth quality} {
    lmap f $grid {
        set x [expr {$quality * ($f / $center - $center / $f)}]
        complex::subtract {1.0 0.0} [complex::divide [list $depth 0.0] [list 1.0 $x]]
    }
}

test fit-2.1 {a notch in the band is reported by the fit's error} -body {
    set fitted [fit::range [run_folder notch $reference [notch $grid 500e6 0.5 3.0]]]
    expr {[dict get $fitted s21_error_db] > 2.0}
} -result 1

# a series 4 kohm and 4 pF branch across each side, a pole near 10 MHz that
# one R and C cannot follow, as the input pair's tail gives
test fit-2.3 {a common-mode shelf is reported by the fit's error} -body {
    set directory [run_folder shelf $reference]
    set table [dict create frequency $grid]
    set ec {0.5 0.0}
    set values [lmap f $grid {
        set branch [complex::add {4000.0 0.0} [list 0.0 [expr {-1.0 / ([fit::omega $f] * 4e-12)}]]]
        set pin [complex::divide {1.0 0.0} [complex::add \
            [complex::divide {1.0 0.0} [fit::parallel $f 420.0 0.6e-12]] [complex::divide {1.0 0.0} $branch]]]
        set port [complex::add $pin [fit::coupling_impedance $f]]
        complex::multiply $ec [complex::divide $port [complex::add $port {50.0 0.0}]]
    }]
    synthetic::write [file join $directory common_mode.txt] frequency $grid \
        [list ec complex [synthetic::constant $grid $ec] vin_p complex $values vin_n complex $values]
    expr {[dict get [fit::range $directory] common_mode_error_pct] > 3.0}
} -result 1

# A zero at 1.2 GHz and a pole at 1.65 GHz, as the gain stage's
# degeneration gives, lift the band by 0.6 dB before the pair falls.
proc doublet {grid} {
    lmap f $grid {
        complex::divide [list 1.0 [expr {$f / 1.2e9}]] [list 1.0 [expr {$f / 1.65e9}]]
    }
}

test fit-2.4 {reweighting lowers the largest error in the band of a response the form cannot follow} -setup {
    set saved $fit::minimax_rounds
} -body {
    set model [dict merge $reference [dict create rin 47.0 cin 0.25e-12 rout 48.0 cout 60e-15]]
    set s21 [synthetic::product [lmap f $grid {fit::s21 $f $model}] [doublet $grid]]
    set result {}
    foreach rounds {0 6} {
        set fit::minimax_rounds $rounds
        set fitted [dict merge $model [fit::transfer_fit $grid $s21 47.0 0.25e-12 48.0 60e-15]]
        lappend result [fit::s21_error $grid $s21 [lmap f $grid {fit::s21 $f $fitted}] 10e6 1e9]
    }
    lassign $result plain reweighted
    list [expr {$reweighted < 0.8 * $plain}] [expr {$reweighted > 0.01}]
} -cleanup {
    set fit::minimax_rounds $saved
} -result {1 1}

test fit-2.7 {the starts in either order give the same fit} -setup {
    set saved $fit::starts
} -body {
    set model [dict merge $reference [dict create rin 47.0 cin 0.25e-12 rout 48.0 cout 60e-15]]
    set s21 [synthetic::product [lmap f $grid {fit::s21 $f $model}] [doublet $grid]]
    set forward [fit::transfer_fit $grid $s21 47.0 0.25e-12 48.0 60e-15]
    set fit::starts [concat {*}[lreverse [lmap {pole quality} $saved {list $pole $quality}]]]
    set backward [fit::transfer_fit $grid $s21 47.0 0.25e-12 48.0 60e-15]
    lmap name {gain pole quality zero} {
        expr {[relative [dict get $forward $name] [dict get $backward $name]] < 1e-4}
    }
} -cleanup {
    set fit::starts $saved
} -result {1 1 1 1}

# residuals of 0.01, 0.03 and 0.5 neper against weights of one, the last
# above error_high
test fit-2.5 {the weights follow the residuals in the band, with a mean of one, and stay above it} -body {
    set x [list [expr {log(6.8)}] [expr {log(3.2e9)}] [expr {log(0.75)}] [expr {log(9e9)}]]
    set band {1e8 5e8 2e9}
    set target [lmap f $band offset {0.01 -0.03 0.5} {
        lassign [fit::form $f $x -1] magnitude phase
        list [expr {$magnitude - $offset}] $phase
    }]
    lmap value [fit::minimax_weights $band $target {1.0 1.0 1.0} $x -1] {format %.4f $value}
} -result {0.5000 1.5000 1.0000}

test fit-2.6 {a fit that follows the band keeps its weights} -body {
    set x [list [expr {log(6.8)}] [expr {log(3.2e9)}] [expr {log(0.75)}] [expr {log(9e9)}]]
    set band {1e8 5e8 2e9}
    set target [lmap f $band {lrange [fit::form $f $x 1] 0 1}]
    fit::minimax_weights $band $target {1.0 2.0 3.0} $x 1
} -result {1.0 2.0 3.0}

test fit-2.2 {an inverted amplifier is refused} -body {
    fit::range [run_folder inverted $reference [synthetic::constant $grid {-1.0 0.0}]]
} -returnCodes error -match glob -result {*inverts*}

# missing and garbled inputs
proc damaged {name file text} {
    global reference
    set directory [run_folder $name $reference]
    set path [file join $directory $file]
    if {$text eq "delete"} {
        file delete $path
    } else {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $directory
}

test fit-3.1 {missing noise output fails} -body {
    fit::range [damaged no_noise noise_output.txt delete]
} -returnCodes error -match glob -result {*noise_output.txt: no such file*}

test fit-3.2 {garbled noise gain fails} -body {
    fit::range [damaged garbled_gain noise_gain.txt " frequency vin vin vout vout\n 1e4 0.5 0 x 0\n"]
} -returnCodes error -match glob -result {*not a number*}

test fit-3.3 {missing compression step fails} -body {
    fit::range [damaged no_compression compression_0 delete]
} -returnCodes error -match glob -result {*compression_0 is missing*}

test fit-3.4 {missing operating point fails} -body {
    fit::range [damaged no_current noise.log "input_common = 1.3\noutput_common = 0.6\n"]
} -returnCodes error -match glob -result {*no number for supply_current*}

test fit-3.5 {truncated forward table fails} -body {
    set directory [run_folder truncated $reference]
    set path [file join $directory sp_forward.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    fit::range $directory
} -returnCodes error -match glob -result {*truncated*}

test fit-3.6 {missing sp file fails} -body {
    fit::range [damaged no_reverse sp_reverse.txt delete]
} -returnCodes error -match glob -result {*sp_reverse.txt: no such file*}

test fit-3.7 {missing common-mode table fails} -body {
    fit::range [damaged no_common common_mode.txt delete]
} -returnCodes error -match glob -result {*common_mode.txt: no such file*}

test fit-3.8 {garbled common-mode table fails} -body {
    fit::range [damaged garbled_common common_mode.txt \
        " frequency ec ec vin_p vin_p vin_n vin_n\n 1e7 0.5 0 0.4 0 x 0\n"]
} -returnCodes error -match glob -result {*not a number*}

test fit-3.9 {an anti-phase drive is refused as common-mode data} -body {
    set directory [run_folder anti_phase $reference]
    common_mode_file $directory {420.0 0.6e-12} {420.0 0.6e-12} {0.5 0.0}
    set path [file join $directory common_mode.txt]
    set data [table::load $path frequency {ec complex vin_p complex vin_n complex}]
    synthetic::write $path frequency $grid [list ec complex [dict get $data ec] \
        vin_p complex [dict get $data vin_p] \
        vin_n complex [lmap value [dict get $data vin_n] {complex::scale $value -1.0}]]
    fit::range $directory
} -returnCodes error -match glob -result {*not in phase*}

test fit-3.10 {a zero common-mode emf fails} -body {
    set directory [run_folder no_emf $reference]
    common_mode_file $directory {420.0 0.6e-12} {420.0 0.6e-12} {0.0 0.0}
    fit::range $directory
} -returnCodes error -match glob -result {*ec is zero*}

# the tanh's 1 dB point by a separate reckoning, a DFT of 1000 samples
proc fundamental_ratio {x} {
    set sum 0.0
    for {set k 0} {$k < 1000} {incr k} {
        set t [expr {2.0 * acos(-1) * $k / 1000}]
        set sum [expr {$sum + tanh($x * sin($t)) * sin($t)}]
    }
    expr {2.0 * $sum / 1000 / $x}
}

test fit-4.1 {the tanh 1 dB point agrees with a separate DFT} -body {
    set point [fit::tanh_compression_point]
    expr {abs(20.0 * log10([fundamental_ratio $point]) + 1.0) < 0.001}
} -result 1

test fit-4.2 {the fitted limit puts the output 1 dB point where asked, within 0.1 dB} -body {
    set swing [fit::swing -10.0 48.0 60e-15]
    set divider [complex::magnitude [fit::output_divider 100e6 48.0 60e-15]]

    # bisect the drive for a 1 dB fall by the separate DFT
    set low 1e-4
    set high 10.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[fundamental_ratio [expr {$middle / $swing}]] > 10.0 ** (-0.05)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set drive [expr {$low * [fundamental_ratio [expr {$low / $swing}]] * $divider}]
    set dbm [expr {10.0 * log10($drive * $drive / 200.0 / 1e-3)}]
    expr {abs($dbm + 10.0) < 0.1}
} -result 1

synthetic::cleanup
cleanupTests
