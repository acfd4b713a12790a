foreach part {sp compression} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] reduce $part.tcl]
}

namespace eval fit {
    variable pi [expr {acos(-1)}]

    # bench network of benches/ports.spice, a side
    variable source_resistance 50.0
    variable coupling 100e-9
    variable pad 200e-15

    # band of the port and transfer fits, and of the model's error
    variable port_low 10e6
    variable conductance_high 100e6
    variable port_high 1e9
    variable transfer_low 10e6
    variable error_high 1e9

    # the transfer fit runs to this many times the -3 dB point
    variable transfer_reach 2.0

    # reweighting rounds that turn the transfer fit's least squares towards
    # the largest magnitude error below error_high
    variable minimax_rounds 6

    # noise fit band
    variable noise_low 10e3
    variable noise_high 1e9

    # phase residual in radians against log magnitude in nepers
    variable phase_weight 1.0

    # Levenberg-Marquardt
    variable iterations 200
    variable lowest_frequency 1e5
    variable highest_frequency 1e13

    # Quality factor of the pole pair. At 0.05 the real poles are about 400
    # times apart, and at 3 the pair peaks by 9.7 dB.
    variable lowest_quality 0.05
    variable highest_quality 3.0

    # starts of the transfer fit, pole over the -3 dB point and quality,
    # each tried with the zero in both half-planes
    variable starts {2.0 0.4 1.2 0.7 1.0 1.2}

    variable compression_frequency 100e6
    variable parameters {
        gain pole quality zero rin cin rin_common cin_common rout cout swing
        noise_white noise_flicker noise_exponent supply_current
    }
}

proc fit::omega {f} {
    variable pi
    expr {2.0 * $pi * $f}
}

# impedance of the 100 nF coupling capacitor
proc fit::coupling_impedance {f} {
    variable coupling
    list 0.0 [expr {-1.0 / ([omega $f] * $coupling)}]
}

# admittance of one pin from a differential reflection, with the
# coupling capacitor and, at the output, the pad taken off
proc fit::pin_admittance {f reflection shunt} {
    variable source_resistance
    set one {1.0 0.0}
    set port [complex::scale [complex::divide [complex::add $one $reflection] \
        [complex::subtract $one $reflection]] $source_resistance]
    set pin [complex::subtract $port [coupling_impedance $f]]
    set admittance [complex::divide $one $pin]
    complex::subtract $admittance [list 0.0 [expr {[omega $f] * $shunt}]]
}

# impedance of a resistance and a capacitance in parallel
proc fit::parallel {f resistance capacitance} {
    complex::divide {1.0 0.0} [list [expr {1.0 / $resistance}] [expr {[omega $f] * $capacitance}]]
}

# R from the mean conductance at low frequency, C from the susceptance
# slope by least squares, a negative C taken as none, for the differential
# ports and for the common-mode input alike
proc fit::port {frequency reflection shunt} {
    variable port_low
    variable conductance_high
    variable port_high
    set conductance {}
    set moment 0.0
    set weight 0.0
    foreach f $frequency value $reflection {
        if {$f < $port_low * (1 - 1e-9) || $f > $port_high * (1 + 1e-9)} {
            continue
        }
        lassign [pin_admittance $f $value $shunt] real imaginary
        if {$f <= $conductance_high * (1 + 1e-9)} {
            lappend conductance $real
        }
        set w [omega $f]
        set moment [expr {$moment + $w * $imaginary}]
        set weight [expr {$weight + $w * $w}]
    }
    if {[llength $conductance] < 2 || $weight == 0.0} {
        reduce::fail [format "the data hold too few points from %g to %g Hz for a port fit" \
            $port_low $port_high]
    }
    set mean [expr {[tcl::mathop::+ {*}$conductance] / [llength $conductance]}]
    if {$mean <= 0} {
        reduce::fail [format "the port conductance is %g S, so the port is not passive" $mean]
    }
    list [expr {1.0 / $mean}] [expr {max(0.0, $moment / $weight)}]
}

# per side: the input divider from the emf, and the output divider from
# the Thevenin drive to the load port
proc fit::input_divider {f rin cin} {
    variable source_resistance
    set pin [parallel $f $rin $cin]
    set total [complex::add [complex::add $pin [list $source_resistance 0.0]] [coupling_impedance $f]]
    complex::divide $pin $total
}

proc fit::output_divider {f rout cout} {
    variable source_resistance
    variable pad
    set branch [complex::add [list $source_resistance 0.0] [coupling_impedance $f]]
    set load [complex::divide {1.0 0.0} [complex::add [complex::divide {1.0 0.0} $branch] \
        [list 0.0 [expr {[omega $f] * ($cout + $pad)}]]]]
    set pin [complex::divide $load [complex::add $load [list $rout 0.0]]]
    complex::multiply $pin [complex::divide [list $source_resistance 0.0] $branch]
}

# S21 = 2 H Din Dout, with H the drive over the differential pin voltage
proc fit::s21 {f model} {
    dict with model {}
    set h [transfer $f $gain $pole $quality $zero]
    complex::scale [complex::multiply $h [complex::multiply \
        [input_divider $f $rin $cin] [output_divider $f $rout $cout]]] 2.0
}

# gain (1 + s/wz) / (1 + s/(w0 q) + s^2/w0^2) with w0 = 2 pi pole, and a
# negative zero frequency for a zero in the right half-plane
proc fit::transfer {f gain pole quality zero} {
    set ratio [expr {$f / $pole}]
    set numerator [list $gain [expr {$gain * $f / $zero}]]
    set denominator [list [expr {1.0 - $ratio * $ratio}] [expr {$ratio / $quality}]]
    complex::divide $numerator $denominator
}

# log magnitude and phase of the form, and their derivatives in log gain,
# log pole, log quality and log zero, with side -1 for a right half-plane zero
proc fit::form {f x side} {
    lassign $x log_gain log_pole log_quality log_zero

    # pole pair, 1 - u^2 + j u/q with u = f/pole
    set u [expr {$f / exp($log_pole)}]
    set real [expr {1.0 - $u * $u}]
    set imaginary [expr {$u / exp($log_quality)}]
    set square [expr {$real * $real + $imaginary * $imaginary}]
    set magnitude [expr {$log_gain - 0.5 * log($square)}]
    set phase [expr {-atan2($imaginary, $real)}]

    # d(real) is 2 u^2 in log pole and 0 in log quality, d(imaginary) is
    # -imaginary in both
    set magnitude_slope [list 1.0 \
        [expr {($imaginary * $imaginary - 2.0 * $u * $u * $real) / $square}] \
        [expr {$imaginary * $imaginary / $square}]]
    set phase_slope [list 0.0 \
        [expr {$imaginary * (1.0 + $u * $u) / $square}] \
        [expr {$real * $imaginary / $square}]]

    # zero
    set ratio [expr {$f / exp($log_zero)}]
    set magnitude [expr {$magnitude + 0.5 * log(1.0 + $ratio * $ratio)}]
    set phase [expr {$phase + $side * atan($ratio)}]
    lappend magnitude_slope [expr {-$ratio * $ratio / (1.0 + $ratio * $ratio)}]
    lappend phase_slope [expr {-$side * $ratio / (1.0 + $ratio * $ratio)}]
    list $magnitude $phase $magnitude_slope $phase_slope
}

# weights multiply each point's squared magnitude residual
proc fit::residuals {frequency target weights x side} {
    variable phase_weight
    set residual {}
    set jacobian {}
    set cost 0.0
    foreach f $frequency value $target weight $weights {
        lassign $value magnitude phase
        lassign [form $f $x $side] model_magnitude model_phase magnitude_slope phase_slope
        set scale [expr {sqrt($weight)}]
        set a [expr {$scale * ($model_magnitude - $magnitude)}]
        set b [expr {$phase_weight * ($model_phase - $phase)}]
        lappend residual $a $b
        lappend jacobian [lmap value $magnitude_slope {expr {$scale * $value}}] \
            [lmap value $phase_slope {expr {$phase_weight * $value}}]
        set cost [expr {$cost + $a * $a + $b * $b}]
    }
    list $cost $residual $jacobian
}

# small dense solve by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            reduce::fail "the fit's normal equations are singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Levenberg-Marquardt on the log magnitude and phase of the target, whose
# values are given as {log magnitude, unwrapped phase}
proc fit::form_fit {frequency target weights start side} {
    variable iterations
    variable lowest_frequency
    variable highest_frequency
    variable lowest_quality
    variable highest_quality
    set x $start
    lassign [residuals $frequency $target $weights $x $side] cost residual jacobian
    set damping 1e-3
    set bounds [list {} \
        [list [expr {log($lowest_frequency)}] [expr {log($highest_frequency)}]] \
        [list [expr {log($lowest_quality)}] [expr {log($highest_quality)}]] \
        [list [expr {log($lowest_frequency)}] [expr {log($highest_frequency)}]]]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set gradient [lrepeat 4 0.0]
        foreach row $jacobian value $residual {
            for {set i 0} {$i < 4} {incr i} {
                lset gradient $i [expr {[lindex $gradient $i] - [lindex $row $i] * $value}]
                for {set k 0} {$k < 4} {incr k} {
                    lset normal $i $k [expr {[lindex $normal $i $k] + [lindex $row $i] * [lindex $row $k]}]
                }
            }
        }
        set damped $normal
        for {set i 0} {$i < 4} {incr i} {
            lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping) + 1e-12}]
        }
        set step [solve $damped $gradient]
        set trial [lmap value $x delta $step {expr {$value + $delta}}]
        for {set i 1} {$i < 4} {incr i} {
            lassign [lindex $bounds $i] low high
            lset trial $i [expr {min($high, max($low, [lindex $trial $i]))}]
        }
        lassign [residuals $frequency $target $weights $trial $side] trial_cost trial_residual trial_jacobian
        if {$trial_cost < $cost} {
            set settled [expr {$cost - $trial_cost <= 1e-12 * $cost}]
            set x $trial
            set cost $trial_cost
            set residual $trial_residual
            set jacobian $trial_jacobian
            set damping [expr {max(1e-9, $damping / 3.0)}]
            if {$settled} {
                break
            }
        } else {
            set damping [expr {$damping * 4.0}]
            if {$damping > 1e12} {
                break
            }
        }
    }
    list $x $cost
}

# gain, pole pair and zero of the drive over the pin voltage, fitted from S21
# with the port fits' dividers taken off
proc fit::transfer_fit {frequency s21 rin cin rout cout} {
    variable transfer_low
    variable transfer_reach
    variable starts
    variable minimax_rounds
    set reach [expr {$transfer_reach * [sp::bandwidth $frequency $s21] * 1e9}]
    set band {}
    set target {}
    foreach f $frequency value $s21 {
        if {$f < $transfer_low * (1 - 1e-9) || $f > $reach} {
            continue
        }
        set divider [complex::scale [complex::multiply [input_divider $f $rin $cin] \
            [output_divider $f $rout $cout]] 2.0]
        lappend band $f
        lappend target [complex::divide $value $divider]
    }
    if {[llength $band] < 8} {
        reduce::fail "too few points from $transfer_low Hz to $reach Hz for the transfer fit"
    }
    set phase [complex::unwrap $target]
    if {cos([lindex $phase 0]) <= 0} {
        reduce::fail [format "S21 at %g Hz has a phase of %.1f degrees, so the amplifier inverts, which the form cannot follow" \
            [lindex $band 0] [expr {[lindex $phase 0] * 180 / acos(-1)}]]
    }
    # take the phase at the lowest point as zero, within a turn
    set turns [expr {round([lindex $phase 0] / (2.0 * acos(-1)))}]
    set values [lmap value $target angle $phase {
        list [expr {log([complex::magnitude $value])}] [expr {$angle - $turns * 2.0 * acos(-1)}]
    }]

    # A zero in the right half-plane stands for the delay that the form's
    # poles lack, so both half-planes are tried from every start, and the
    # lowest cost wins, the first in this order on a tie.
    set corner [expr {$reach / $transfer_reach}]
    set weights [lrepeat [llength $band] 1.0]
    set best {}
    foreach {pole quality} $starts {
        set start [list [lindex $values 0 0] [expr {log($pole * $corner)}] [expr {log($quality)}] \
            [expr {log(20.0 * $corner)}]]
        foreach side {1 -1} {
            lassign [form_fit $band $values $weights $start $side] x cost
            if {$best eq "" || $cost < [lindex $best 1]} {
                set best [list $x $cost $side]
            }
        }
    }
    lassign $best x cost side

    # The row judges the largest error, so Lawson's reweighting turns the
    # least squares towards it, from the best start and on its side.
    for {set round 0} {$round < $minimax_rounds} {incr round} {
        set weights [minimax_weights $band $values $weights $x $side]
        lassign [form_fit $band $values $weights $x $side] x cost
    }

    lassign [lmap value $x {expr {exp($value)}}] gain pole quality zero
    dict create gain $gain pole $pole quality $quality zero [expr {$side * $zero}]
}

# each magnitude weight up to error_high times its point's residual, with
# the mean weight there held at one, and the weights above it kept
proc fit::minimax_weights {frequency target weights x side} {
    variable error_high
    set inside {}
    set largest 0.0
    foreach f $frequency value $target weight $weights {
        if {$f <= $error_high * (1 + 1e-9)} {
            set error [expr {abs([lindex [form $f $x $side] 0] - [lindex $value 0])}]
            lappend inside [expr {$weight * $error}]
            set largest [expr {max($largest, $error)}]
        }
    }

    # a fit that follows the band within 1e-6 neper keeps its weights
    if {$largest < 1e-6} {
        return $weights
    }

    # a point that the fit crosses keeps a millionth of the largest weight
    set floor [expr {1e-6 * [tcl::mathfunc::max {*}$inside]}]
    set inside [lmap weight $inside {expr {max($floor, $weight)}}]
    set mean [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]
    set index 0
    lmap f $frequency weight $weights {
        if {$f > $error_high * (1 + 1e-9)} {
            set weight
        } else {
            set value [expr {[lindex $inside $index] / $mean}]
            incr index
            set value
        }
    }
}

# Reflection of each side's port under the in-phase drive of
# benches/common_mode.spice, from the mean of the two sides' port voltages,
# so that a pin's common-mode impedance is the sum of the voltages over the
# sum of the currents. A drive whose sides differ more than they agree is
# refused.
proc fit::common_mode_load {directory} {
    set path [file join $directory common_mode.txt]
    set table [table::load $path frequency {ec complex vin_p complex vin_n complex} 3]
    set reflection {}
    foreach f [dict get $table frequency] ec [dict get $table ec] \
        p [dict get $table vin_p] n [dict get $table vin_n] {
        if {[complex::magnitude $ec] == 0.0} {
            reduce::fail [format "%s: ec is zero at %g Hz" $path $f]
        }
        set sum [complex::add $p $n]
        if {[complex::magnitude [complex::subtract $p $n]] >= [complex::magnitude $sum]} {
            reduce::fail [format "%s: vin_p and vin_n are not in phase at %g Hz, so the drive is not common-mode" \
                $path $f]
        }
        lappend reflection [complex::subtract [complex::divide $sum $ec] {1.0 0.0}]
    }
    list [dict get $table frequency] $reflection
}

# common-mode impedance of each input pin, the coupling capacitor taken off
proc fit::common_mode_impedance {frequency reflection} {
    lmap f $frequency value $reflection {
        complex::divide {1.0 0.0} [pin_admittance $f $value 0.0]
    }
}

# the largest difference of two impedance magnitudes over a band, in percent
# of the reference
proc fit::impedance_error {frequency reference compared low high} {
    set difference [lmap a $reference b $compared {
        expr {100.0 * abs([complex::magnitude $b] / [complex::magnitude $a] - 1.0)}
    }]
    table::maximum [table::band $frequency $difference $low $high]
}

# the largest dB difference of two S21 sets on the same grid, over a band
proc fit::s21_error {frequency reference compared low high} {
    set difference [lmap a $reference b $compared {
        expr {abs([sp::decibel [complex::magnitude $a]] - [sp::decibel [complex::magnitude $b]])}
    }]
    table::maximum [table::band $frequency $difference $low $high]
}

# white density, flicker density at 1 Hz and flicker exponent of the
# input-referred noise, by least squares on the ratio of the form to the data
proc fit::noise_fit {frequency density} {
    variable noise_low
    variable noise_high
    set band {}
    foreach f $frequency value $density {
        if {$f < $noise_low * (1 - 1e-9) || $f > $noise_high * (1 + 1e-9)} {
            continue
        }
        if {$value <= 0} {
            reduce::fail "the input-referred noise density is $value at $f Hz"
        }
        lappend band $f $value
    }
    if {[llength $band] < 6} {
        reduce::fail "too few noise points from $noise_low to $noise_high Hz"
    }

    set best {}
    for {set step 0} {$step <= 100} {incr step} {
        set exponent [expr {0.5 + 0.01 * $step}]
        lassign [noise_weights $band $exponent] white flicker cost
        if {$white > 0 && ($best eq "" || $cost < [lindex $best 3])} {
            set best [list $white $flicker $exponent $cost]
        }
    }
    if {$best eq ""} {
        reduce::fail "the noise fit gives no positive white density"
    }
    lrange $best 0 2
}

# white and flicker weights for one exponent, and the cost
proc fit::noise_weights {band exponent} {
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    foreach {f value} $band {
        set u [expr {1.0 / $value}]
        set v [expr {$f ** -$exponent / $value}]
        set a11 [expr {$a11 + $u * $u}]
        set a12 [expr {$a12 + $u * $v}]
        set a22 [expr {$a22 + $v * $v}]
        set b1 [expr {$b1 + $u}]
        set b2 [expr {$b2 + $v}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$flicker < 0} {
        set flicker 0.0
        set white [expr {$b1 / $a11}]
    }
    set cost 0.0
    foreach {f value} $band {
        set cost [expr {$cost + (($white + $flicker * $f ** -$exponent) / $value - 1.0) ** 2}]
    }
    list $white $flicker $cost
}

# input-referred density from the output noise and the pin-to-port gain
proc fit::input_noise {directory} {
    set gain [table::load [file join $directory noise_gain.txt] frequency {vin complex vout complex} 3]
    set noise [table::load [file join $directory noise_output.txt] frequency {onoise_spectrum real} 3]
    set frequency [dict get $noise frequency]
    if {[llength $frequency] != [llength [dict get $gain frequency]]} {
        reduce::fail "noise_gain.txt and noise_output.txt hold different frequency grids"
    }
    set density {}
    foreach f $frequency g [dict get $gain frequency] vin [dict get $gain vin] vout [dict get $gain vout] \
        output [dict get $noise onoise_spectrum] {
        if {abs($f - $g) > 1e-9 * $f} {
            reduce::fail "noise_gain.txt and noise_output.txt hold different frequency grids"
        }
        set ratio [complex::magnitude [complex::divide $vout $vin]]
        lappend density [expr {($output / $ratio) ** 2}]
    }
    list $frequency $density
}

# "name = value" lines of an ngspice log
proc fit::log_values {path names} {
    if {![file exists $path]} {
        reduce::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![reduce::finite $value]} {
            reduce::fail "$path: no number for $name"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# fundamental of A tanh(x sin t) over A, at x = amplitude
proc fit::tanh_fundamental {amplitude} {
    variable pi
    set steps 400
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$pi * $k / $steps}]
        set weight [expr {($k == 0 || $k == $steps) ? 1 : ($k % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * tanh($amplitude * sin($t)) * sin($t)}]
    }
    expr {2.0 / $pi * $sum * $pi / $steps / 3.0}
}

# drive over the limit where the fundamental of tanh is 1 dB under linear
proc fit::tanh_compression_point {} {
    set target [expr {10.0 ** (-1.0 / 20.0)}]
    set low 0.01
    set high 10.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[tanh_fundamental $middle] / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# the tanh limit that puts the model's output 1 dB point on the measured one
proc fit::swing {output_dbm rout cout} {
    variable source_resistance
    variable compression_frequency
    set power [expr {1e-3 * 10.0 ** ($output_dbm / 10.0)}]
    set port [expr {sqrt(4.0 * $source_resistance * $power)}]
    set divider [complex::magnitude [output_divider $compression_frequency $rout $cout]]
    set point [tanh_compression_point]
    expr {$port / $divider / [tanh_fundamental $point]}
}

# every parameter of one range from its transistor run folder, whose
# inputs are all read before any fit
proc fit::range {directory} {
    variable pad
    variable transfer_low
    variable port_low
    variable error_high
    set data [sp::load $directory]
    lassign [common_mode_load $directory] common_frequency common_reflection
    lassign [input_noise $directory] noise_frequency density
    set point [compression::point [compression::load $directory]]
    set operating [log_values [file join $directory noise.log] \
        {supply_current input_common output_common standby_current}]

    set frequency [dict get $data frequency]
    set s21 [dict get $data s21]
    sp::check_phase $frequency $s21
    lassign [port $frequency [dict get $data s11] 0.0] rin cin
    lassign [port $frequency [dict get $data s22] $pad] rout cout
    lassign [port $common_frequency $common_reflection 0.0] rin_common cin_common
    set model [dict create rin $rin cin $cin rin_common $rin_common cin_common $cin_common \
        rout $rout cout $cout]
    set model [dict merge $model [transfer_fit $frequency $s21 $rin $cin $rout $cout]]

    lassign [noise_fit $noise_frequency $density] white flicker exponent
    dict set model noise_white $white
    dict set model noise_flicker $flicker
    dict set model noise_exponent $exponent

    dict set model swing [swing [dict get $point output_dbm] $rout $cout]
    dict set model p1db_out_dbm [dict get $point output_dbm]
    set model [dict merge $model $operating]

    set fitted [lmap f $frequency {s21 $f $model}]
    dict set model s21_error_db [s21_error $frequency $s21 $fitted $transfer_low $error_high]

    set pins [common_mode_impedance $common_frequency $common_reflection]
    set fitted [lmap f $common_frequency {parallel $f $rin_common $cin_common}]
    dict set model common_mode_error_pct [impedance_error $common_frequency $pins $fitted \
        $port_low $error_high]
    return $model
}

# .param lines for model/ardband_amp.spice, both ranges
proc fit::write {path corner vdd high low} {
    variable parameters
    set lines [list "* generated by model/bench.tcl (make parameters) from the extracted amplifier at $corner, do not edit" \
        "* supply $vdd V"]
    foreach {suffix model} [list hi $high lo $low] {
        foreach name $parameters {
            lappend lines [format ".param %s_%s = %.6e" $name $suffix [dict get $model $name]]
        }
    }
    lappend lines [format ".param input_common = %.6e" [dict get $high input_common]]
    lappend lines [format ".param output_common = %.6e" [dict get $high output_common]]
    lappend lines [format ".param supply_current_pd = %.6e" [dict get $high standby_current]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
