foreach part {figures complex table} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval sp {
    variable boltzmann 1.380649e-23
    variable reference_temperature 290.0
    variable reference_resistance 100.0

    # a unilateral point has an infinite K, and every K is clipped to this
    variable k_limit 1e9
}

# dB of a magnitude, floored at -300 dB so that an exact zero stays a number
proc sp::decibel {magnitude} {
    expr {20.0 * log10(max($magnitude, 1e-15))}
}

proc sp::decibels {values} {
    lmap value $values {decibel [complex::magnitude $value]}
}

# differential S-parameters from the forward and reverse drive
proc sp::load {directory} {
    set ac {ed complex vin complex vout complex}
    set forward [table::load [file join $directory sp_forward.txt] frequency $ac 3]
    set reverse [table::load [file join $directory sp_reverse.txt] frequency $ac 3]
    set noise [table::load [file join $directory sp_noise.txt] frequency {onoise_spectrum real} 2]

    set frequency [dict get $forward frequency]
    if {[llength $frequency] != [llength [dict get $reverse frequency]]} {
        reduce::fail "sp_forward.txt and sp_reverse.txt hold different frequency grids"
    }
    foreach a $frequency b [dict get $reverse frequency] {
        if {abs($a - $b) > 1e-9 * $a} {
            reduce::fail "sp_forward.txt and sp_reverse.txt hold different frequency grids ($a against $b)"
        }
    }
    foreach name {sp_forward.txt sp_reverse.txt} table [list $forward $reverse] {
        foreach f $frequency ed [dict get $table ed] {
            if {[complex::magnitude $ed] == 0.0} {
                reduce::fail [format "%s: ed is zero at %g Hz" $name $f]
            }
        }
    }
    foreach value [dict get $noise onoise_spectrum] {
        if {$value < 0} {
            reduce::fail "sp_noise.txt holds a negative noise density ($value)"
        }
    }

    set data [dict create frequency $frequency \
        noise_frequency [dict get $noise frequency] \
        noise [dict get $noise onoise_spectrum]]
    foreach f $frequency ed [dict get $forward ed] vin [dict get $forward vin] vout [dict get $forward vout] {
        set gain [complex::divide $vout $ed]
        dict lappend data s11 [complex::subtract [complex::scale [complex::divide $vin $ed] 2.0] {1.0 0.0}]
        dict lappend data s21 [complex::scale $gain 2.0]
        dict lappend data gain [complex::magnitude $gain]
        if {[complex::magnitude $vin] == 0.0} {
            reduce::fail [format "sp_forward.txt: vin is zero at %g Hz" $f]
        }
        dict lappend data pins [complex::divide $vout $vin]
    }
    foreach ed [dict get $reverse ed] vin [dict get $reverse vin] vout [dict get $reverse vout] {
        dict lappend data s12 [complex::scale [complex::divide $vin $ed] 2.0]
        dict lappend data s22 [complex::subtract [complex::scale [complex::divide $vout $ed] 2.0] {1.0 0.0}]
    }
    return $data
}

proc sp::s21_db {frequency s21 at} {
    table::interpolate $frequency [decibels $s21] $at
}

# First fall of 3 dB below the 100 MHz value, in Hz, walking up or down from
# 100 MHz, interpolated in log frequency. Empty where none falls.
proc sp::fall {frequency s21 direction} {
    set reference [s21_db $frequency $s21 100e6]
    set target [expr {$reference - 3.0}]
    set previous_frequency 100e6
    set previous_db $reference
    set points $frequency
    set levels [decibels $s21]
    set sense 1.0
    if {$direction eq "down"} {
        set points [lreverse $points]
        set levels [lreverse $levels]
        set sense -1.0
    }
    foreach f $points db $levels {
        if {$sense * ($f - 100e6) <= 100e6 * 1e-9} {
            continue
        }
        if {$db <= $target} {
            set weight [expr {($previous_db - $target) / ($previous_db - $db)}]
            return [expr {exp(log($previous_frequency) + $weight * log($f / $previous_frequency))}]
        }
        set previous_frequency $f
        set previous_db $db
    }
    return {}
}

# upper -3 dB point, in GHz
proc sp::bandwidth {frequency s21} {
    set f [fall $frequency $s21 up]
    if {$f eq ""} {
        reduce::fail [format "|S21| stays within 3 dB of its 100 MHz value up to the last point, %g Hz" \
            [lindex $frequency end]]
    }
    expr {$f / 1e9}
}

# lower -3 dB point, in MHz
proc sp::lower_corner {frequency s21} {
    set f [fall $frequency $s21 down]
    if {$f eq ""} {
        reduce::fail [format "the gain stays within 3 dB of its 100 MHz value down to the first point, %g Hz" \
            [lindex $frequency 0]]
    }
    expr {$f / 1e6}
}

# largest |S11| or |S22| from 10 MHz to 1 GHz
proc sp::reflection_max {frequency s} {
    table::maximum [table::band $frequency [decibels $s] 10e6 1e9]
}

proc sp::noise_figure {frequency gain noise_frequency noise at} {
    variable boltzmann
    variable reference_temperature
    variable reference_resistance
    set voltage_gain [table::interpolate $frequency $gain $at]
    set density [table::interpolate $noise_frequency $noise $at]
    if {$voltage_gain <= 0} {
        reduce::fail [format "|vout/ed| is zero at %g Hz" $at]
    }
    set source [expr {4.0 * $boltzmann * $reference_temperature * $reference_resistance
                      * $voltage_gain * $voltage_gain}]
    expr {10.0 * log10(1.0 + $density * $density / $source)}
}

# at the band edges and at every noise point between them
proc sp::noise_figure_max {frequency gain noise_frequency noise low high} {
    set slack $::table::slack
    set points [list $low]
    foreach f $noise_frequency {
        if {$f > $low * (1 + $slack) && $f < $high * (1 - $slack)} {
            lappend points $f
        }
    }
    lappend points $high
    table::maximum [lmap f $points {noise_figure $frequency $gain $noise_frequency $noise $f}]
}

# -d(phase)/d(omega) at every grid point, three-point on the uneven grid
proc sp::group_delay {frequency s21} {
    set phase [complex::unwrap $s21]
    set omega [lmap f $frequency {expr {2.0 * acos(-1) * $f}}]
    set last [expr {[llength $omega] - 1}]
    set result {}
    for {set i 0} {$i <= $last} {incr i} {
        if {$i == 0 || $i == $last} {
            set a [expr {$i == 0 ? 0 : $last - 1}]
            set slope [expr {([lindex $phase $a+1] - [lindex $phase $a])
                             / ([lindex $omega $a+1] - [lindex $omega $a])}]
        } else {
            set h1 [expr {[lindex $omega $i] - [lindex $omega $i-1]}]
            set h2 [expr {[lindex $omega $i+1] - [lindex $omega $i]}]
            set slope [expr {(-$h2 / ($h1 * ($h1 + $h2))) * [lindex $phase $i-1]
                             + (($h2 - $h1) / ($h1 * $h2)) * [lindex $phase $i]
                             + ($h1 / ($h2 * ($h1 + $h2))) * [lindex $phase $i+1]}]
        }
        lappend result [expr {-$slope}]
    }
    return $result
}

# mean group delay over a band, from the phase at its edges
proc sp::mean_delay {frequency s21 low high} {
    set phase [complex::unwrap $s21]
    set rise [expr {[table::interpolate $frequency $phase $high 0]
                    - [table::interpolate $frequency $phase $low 0]}]
    expr {-$rise / (2.0 * acos(-1) * ($high - $low))}
}

# An amplifier delays its signal, so a mean delay at or below zero in its band
# means a reversed phase convention in the deck or broken data.
proc sp::check_phase {frequency s21} {
    if {[catch {mean_delay $frequency $s21 50e6 1e9} delay]} {
        reduce::fail "the S21 phase sign cannot be checked: $delay"
    }
    if {$delay <= 0} {
        reduce::fail [format "S21 phase rises with frequency (mean group delay %.4g ps from 50 MHz to 1 GHz), so the phase sign is reversed or the data is wrong" [expr {$delay * 1e12}]]
    }
}

proc sp::delay_spread {frequency s21} {
    set delay [table::band $frequency [group_delay $frequency $s21] 50e6 1e9]
    expr {([table::maximum $delay] - [table::minimum $delay]) * 1e12}
}

proc sp::determinant {s11 s21 s12 s22} {
    complex::subtract [complex::multiply $s11 $s22] [complex::multiply $s12 $s21]
}

proc sp::rollett {s11 s21 s12 s22} {
    variable k_limit
    set determinant [determinant $s11 $s21 $s12 $s22]
    set numerator [expr {1.0 - [complex::magnitude $s11] ** 2 - [complex::magnitude $s22] ** 2
                         + [complex::magnitude $determinant] ** 2}]
    set denominator [expr {2.0 * [complex::magnitude [complex::multiply $s12 $s21]]}]

    # S12 S21 = 0 reads as K = +-k_limit with the numerator's sign, so that a
    # passive unilateral pair passes and one with |S11| or |S22| above 1 fails
    if {$denominator == 0.0} {
        return [expr {$numerator > 0 ? $k_limit : ($numerator < 0 ? -$k_limit : 0.0)}]
    }
    set k [expr {$numerator / $denominator}]
    expr {max(-$k_limit, min($k_limit, $k))}
}

proc sp::k_min {frequency s11 s21 s12 s22} {
    set k [lmap a $s11 b $s21 c $s12 d $s22 {rollett $a $b $c $d}]
    table::minimum [table::band $frequency $k 10e6 10e9]
}

# K above 1 is unconditional stability only with this under 1, over the K band
proc sp::delta_max {frequency s11 s21 s12 s22} {
    set delta [lmap a $s11 b $s21 c $s12 d $s22 {complex::magnitude [determinant $a $b $c $d]}]
    table::maximum [table::band $frequency $delta 10e6 10e9]
}

proc sp::degrees {radians} {
    expr {$radians * 180.0 / acos(-1)}
}

# S21 phase unwrapped from the lowest frequency
proc sp::write_curves {directory data} {
    dict with data {}
    reduce::curves [file join $directory sp_curves.txt] \
        {frequency_hz s21_db s21_phase_deg s11_db s22_db group_delay_ps} {
        lmap f $frequency a [decibels $s21] phase [complex::unwrap $s21] b [decibels $s11] \
                c [decibels $s22] delay [group_delay $frequency $s21] {
            list $f $a [degrees $phase] $b $c [expr {$delay * 1e12}]
        }
    }
    reduce::curves [file join $directory sp_nf.txt] {frequency_hz nf_db} {
        lmap f $noise_frequency {
            list $f [noise_figure $frequency $gain $noise_frequency $noise $f]
        }
    }
}

proc sp::main {arguments} {
    set options [reduce::options $arguments {dir {} pins 0}]
    if {[dict get $options pins] ni {0 1}} {
        reduce::fail "--pins [dict get $options pins] is neither 0 nor 1"
    }
    set data [load [dict get $options dir]]
    dict with data {}
    check_phase $frequency $s21

    reduce::figure s21_100m_db {s21_db $frequency $s21 100e6}
    reduce::figure bw3db_ghz {bandwidth $frequency $s21}
    reduce::figure s11_max_db {reflection_max $frequency $s11}
    reduce::figure s22_max_db {reflection_max $frequency $s22}
    reduce::figure nf_500m_db {noise_figure $frequency $gain $noise_frequency $noise 500e6}
    reduce::figure nf_max_db {noise_figure_max $frequency $gain $noise_frequency $noise 100e6 1e9}
    reduce::figure gd_mean_ps {expr {[mean_delay $frequency $s21 50e6 1e9] * 1e12}}
    reduce::figure gd_var_ps {delay_spread $frequency $s21}
    reduce::figure k_min {k_min $frequency $s11 $s21 $s12 $s22}
    reduce::figure delta_max {delta_max $frequency $s11 $s21 $s12 $s22}

    # gain from the input pins to the load, for a block behind an on-chip termination
    if {[dict get $options pins]} {
        reduce::figure pin_gain_100m_db {s21_db $frequency $pins 100e6}
        reduce::figure pin_bw3db_ghz {bandwidth $frequency $pins}
        reduce::figure pin_lf3db_mhz {lower_corner $frequency $pins}
    }

    write_curves [dict get $options dir] $data
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reduce::run {sp::main $argv}
}
