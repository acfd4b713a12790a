foreach part {figures table} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval compression {
    variable reference_resistance 100.0

    # the lowest two steps must agree this well to be small-signal
    variable flat_db 0.1
    variable expansion_db 0.5
    variable compression_db 1.0

    # Harmonic k lands on the fundamental when k is one off a multiple of the
    # samples in a period, so 16 a period keep the 3rd to 14th apart.
    variable least_samples 16
    variable least_periods 2

    # grid steps may differ by this share, for the printed digits of time
    variable grid_slack 1e-3
}

proc compression::dbm {watts} {
    expr {10.0 * log10(max($watts, 1e-30) * 1e3)}
}

# compression_0, compression_1, ... in step order, with no gap
proc compression::steps {directory} {
    set indices {}
    foreach path [glob -nocomplain -directory $directory -tails compression_*] {
        if {![regexp {^compression_(0|[1-9][0-9]*)$} $path -> index]} {
            reduce::fail "[file join $directory $path]: not a step file, expected compression_N with N from 0"
        }
        lappend indices $index
    }
    if {![llength $indices]} {
        reduce::fail "$directory: no compression_N files"
    }
    set indices [lsort -integer $indices]
    set expected 0
    foreach index $indices {
        if {$index != $expected} {
            reduce::fail "$directory: compression_$expected is missing, the steps run 0 to [lindex $indices end] with a gap"
        }
        incr expected
    }
    lmap index $indices {file join $directory compression_$index}
}

# Peak amplitude of the fundamental at frequency, by a DFT over the largest
# whole number of periods from the first sample. The period must be a whole
# number of grid steps.
proc compression::fundamental {time values frequency} {
    variable least_samples
    variable least_periods
    variable grid_slack
    set count [llength $time]
    if {$count < 2} {
        reduce::fail "one sample holds no period"
    }

    # even grid
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $time $i] - [lindex $time $i-1]}]
        if {abs($gap - $step) > $grid_slack * $step} {
            reduce::fail [format "the time grid is uneven, a step of %g s at %g s against %g s on average" \
                $gap [lindex $time $i] $step]
        }
    }

    # whole periods
    set per_period [expr {1.0 / ($frequency * $step)}]
    set samples [expr {round($per_period)}]
    if {abs($per_period - $samples) > 1e-6 * $per_period} {
        reduce::fail [format "a period of %g Hz is %.6g grid steps of %g s, not a whole number" \
            $frequency $per_period $step]
    }
    if {$samples < $least_samples} {
        reduce::fail [format "%d samples a period at %g Hz, at least %d are needed" \
            $samples $frequency $least_samples]
    }
    set periods [expr {($count - 1) / $samples}]
    if {$periods < $least_periods} {
        reduce::fail [format "the window of %g s holds %d whole periods at %g Hz, at least %d are needed" \
            [expr {[lindex $time end] - $start}] $periods $frequency $least_periods]
    }

    # dft, the last sample starts the next period and is left out
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set total [expr {$periods * $samples}]
    for {set i 0} {$i < $total} {incr i} {
        set angle [expr {2.0 * $pi * ($i % $samples) / $samples}]
        set value [lindex $values $i]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    expr {2.0 * hypot($real, $imaginary) / $total}
}

# Per step, in step order, the available input power and the output power in
# dBm and their difference in dB, as a dict of lists input_dbm, output_dbm and
# gain_db, with the frequency.
proc compression::load {directory {frequency 100e6}} {
    variable reference_resistance
    set data [dict create frequency $frequency input_dbm {} output_dbm {} gain_db {}]
    foreach path [steps $directory] {
        set table [table::load $path time {ed real vout real}]
        set time [dict get $table time]
        if {[catch {fundamental $time [dict get $table ed] $frequency} ed]} {
            reduce::fail "$path: $ed"
        }
        set vout [fundamental $time [dict get $table vout] $frequency]
        if {$ed == 0.0} {
            reduce::fail [format "%s: ed has no content at %g Hz" $path $frequency]
        }

        # available power, Ed^2 / (8 R), into a matched load, Vout^2 / (2 R)
        set input [dbm [expr {$ed * $ed / (8.0 * $reference_resistance)}]]
        set output [dbm [expr {$vout * $vout / (2.0 * $reference_resistance)}]]
        dict lappend data input_dbm $input
        dict lappend data output_dbm $output
        dict lappend data gain_db [expr {$output - $input}]
    }

    set previous {}
    set index 0
    foreach input [dict get $data input_dbm] {
        if {$previous ne "" && $input <= $previous} {
            reduce::fail [format "the input power does not rise from step %d to %d (%.4g then %.4g dBm)" \
                [expr {$index - 1}] $index $previous $input]
        }
        set previous $input
        incr index
    }
    return $data
}

# small-signal gain in dB, the mean of the lowest two steps
proc compression::small_signal {data} {
    variable flat_db
    set gain [dict get $data gain_db]
    if {[llength $gain] < 3} {
        reduce::fail "[llength $gain] steps, at least 3 are needed"
    }
    lassign $gain first second
    if {abs($second - $first) > $flat_db} {
        reduce::fail [format "the gain of the lowest two steps differs by %.3g dB, more than %g, so the sweep starts already compressed (or expanding)" \
            [expr {$second - $first}] $flat_db]
    }
    expr {($first + $second) / 2.0}
}

# Input and output 1 dB compression points in dBm, with the small-signal gain,
# as a dict of gain_db, input_dbm and output_dbm. The input point lies where
# the gain first falls 1 dB below its small-signal value, straight in dB
# between the steps around it.
proc compression::point {data} {
    variable expansion_db
    variable compression_db
    set small [small_signal $data]
    set target [expr {$small - $compression_db}]
    set peak $small
    set previous_input {}
    set previous_gain {}
    foreach input [dict get $data input_dbm] gain [dict get $data gain_db] {
        set peak [expr {max($peak, $gain)}]
        if {$peak - $small > $expansion_db} {
            reduce::fail [format "the gain expands by %.3g dB (more than %g) at %.4g dBm before it compresses by %g dB" \
                [expr {$peak - $small}] $expansion_db $input $compression_db]
        }
        if {$gain <= $target} {
            set weight [expr {($previous_gain - $target) / ($previous_gain - $gain)}]
            set point [expr {$previous_input + $weight * ($input - $previous_input)}]
            return [dict create gain_db $small input_dbm $point \
                output_dbm [expr {$point + $small - $compression_db}]]
        }
        set previous_input $input
        set previous_gain $gain
    }
    set last [lindex [dict get $data gain_db] end]
    reduce::fail [format "the gain falls only %.3g dB below its small-signal %.4g dB by the last step at %.4g dBm, so the sweep never compresses by %g dB" \
        [expr {$small - $last}] $small [lindex [dict get $data input_dbm] end] $compression_db]
}

proc compression::main {arguments} {
    set options [reduce::options $arguments {dir {} frequency 100e6}]
    set frequency [reduce::positive $options frequency]
    set data [load [dict get $options dir] $frequency]

    reduce::figure gain_db {small_signal $data}
    reduce::figure p1db_in_dbm {dict get [point $data] input_dbm}
    reduce::figure p1db_out_dbm {dict get [point $data] output_dbm}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reduce::run {compression::main $argv}
}
