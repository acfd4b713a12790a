foreach part {figures complex table prbs7} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval eye {
    variable phases 64
    variable coarse 8
    variable minimum_bits 127
    variable minimum_correlation 0.5
}

# samples at or after start only
proc eye::load {path start} {
    set data [table::load $path time {vout real} 2]
    set times {}
    set values {}
    foreach t [dict get $data time] v [dict get $data vout] {
        if {$t >= $start} {
            lappend times $t
            lappend values $v
        }
    }
    if {[llength $times] < 2} {
        reduce::fail [format "%s: fewer than two samples at or after %g s" $path $start]
    }
    list $times $values
}

proc eye::sample {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    expr {$v0 + ($t - $t0) / ($t1 - $t0) * ([lindex $values $i+1] - $v0)}
}

# One sample a bit at each phase, from the first whole bit after start. The
# first sample may come a step after start, so a bit whose time falls before
# it is left out rather than extrapolated.
proc eye::grid {times values start ui bits} {
    variable phases
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    for {set k 0} {$k < $phases} {incr k} {
        set row {}
        for {set n 0} {$n < $bits} {incr n} {
            set t [expr {$start + ($n + double($k) / $phases) * $ui}]
            if {$t >= $first && $t <= $last} {
                lappend row $n [sample $times $values $t]
            }
        }
        lappend result $row
    }
    return $result
}

# Normalised correlation of one phase's samples with the pattern, the
# sample n taken as the pattern's bit n + shift. A clean NRZ gives 1.
proc eye::correlation {row signs shift} {
    set count [expr {[llength $row] / 2}]
    set sum 0.0
    foreach {n v} $row {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $count}]
    set product 0.0
    set power 0.0
    foreach {n v} $row {
        set d [expr {$v - $mean}]
        set product [expr {$product + $d * [lindex $signs [expr {($n + $shift) % 127}]]}]
        set power [expr {$power + $d * $d}]
    }
    if {$power <= 0} {
        return 0.0
    }
    expr {$product / sqrt($power * $count)}
}

# Latency by correlation with the known pattern. A coarse pass over every
# shift at a few phases finds the bit. Every phase from a UI before to a UI
# after it then gives the correlation with that bit, and the latency is the
# middle of the phases within 0.1 % of the peak, because a clean NRZ is as
# well correlated anywhere between its edges. The result is
# {correlation phase shift}.
proc eye::align {grid signs} {
    variable phases
    variable coarse
    set best {-2.0 0 0}
    set strongest 0.0
    for {set k 0} {$k < $phases} {incr k [expr {$phases / $coarse}]} {
        for {set s 0} {$s < 127} {incr s} {
            set c [correlation [lindex $grid $k] $signs $s]
            if {abs($c) > abs($strongest)} {
                set strongest $c
            }
            if {$c > [lindex $best 0]} {
                set best [list $c $k $s]
            }
        }
    }
    if {$strongest < 0 && -$strongest > [lindex $best 0]} {
        reduce::fail [format "the output is inverted (correlation %.3f with the pattern)" $strongest]
    }

    lassign $best peak k s
    set curve {}
    for {set j [expr {$k - $phases}]} {$j <= $k + $phases} {incr j} {
        lassign [wrap $j $s] phase shift
        set c [correlation [lindex $grid $phase] $signs $shift]
        lappend curve $j $c
        set peak [expr {max($peak, $c)}]
    }
    set near {}
    foreach {j c} $curve {
        if {$c >= $peak - 1e-3 * abs($peak)} {
            lappend near $j
        }
    }
    set middle [expr {int(round(([table::minimum $near] + [table::maximum $near]) / 2.0))}]
    list $peak {*}[wrap $middle $s]
}

# phase j of the bit that carries pattern bit n + shift, as a phase in
# 0 to 63 of a neighbouring bit
proc eye::wrap {j shift} {
    variable phases
    set slip [expr {int(floor(double($j) / $phases))}]
    list [expr {$j - $slip * $phases}] [expr {($shift - $slip) % 127}]
}

# Inner height and swing at phase j, each sample labelled by its own bit: the
# lowest one less the highest zero, and the mean one less the mean zero. The
# result is empty where a phase holds no one or no zero.
proc eye::inner {grid pattern j shift} {
    lassign [wrap $j $shift] k slipped
    set ones {}
    set zeros {}
    foreach {n v} [lindex $grid $k] {
        if {[lindex $pattern [expr {($n + $slipped) % 127}]]} {
            lappend ones $v
        } else {
            lappend zeros $v
        }
    }
    if {![llength $ones] || ![llength $zeros]} {
        return {}
    }
    set swing [expr {[tcl::mathop::+ {*}$ones] / [llength $ones]
                     - [tcl::mathop::+ {*}$zeros] / [llength $zeros]}]
    list [expr {[table::minimum $ones] - [table::maximum $zeros]}] $swing
}

# Inner height at the best phase, and that phase. Phases within half a UI of
# the bit centre that the correlation found are tried.
proc eye::height {grid pattern phase shift} {
    variable phases
    set best -Inf
    set best_phase $phase
    for {set j [expr {$phase - $phases / 2}]} {$j <= $phase + $phases / 2} {incr j} {
        set reading [inner $grid $pattern $j $shift]
        if {![llength $reading]} {
            continue
        }
        if {[lindex $reading 0] > $best} {
            set best [lindex $reading 0]
            set best_phase $j
        }
    }
    list $best $best_phase
}

# Horizontal opening in UI: the span of phases around the best one over which
# the inner height stays at or above half the swing at the best phase. A
# closed eye opens over no phase.
proc eye::opening {grid pattern phase shift} {
    variable phases
    set reading [inner $grid $pattern $phase $shift]
    if {![llength $reading]} {
        return 0.0
    }
    lassign $reading height swing
    set half [expr {$swing / 2.0}]
    if {$height <= 0 || $height < $half} {
        return 0.0
    }
    set count 1
    foreach step {-1 1} {
        for {set j [expr {$phase + $step}]} {abs($j - $phase) < $phases && $count < $phases} {incr j $step} {
            set reading [inner $grid $pattern $j $shift]
            if {![llength $reading] || [lindex $reading 0] < $half} {
                break
            }
            incr count
        }
    }
    expr {double($count) / $phases}
}

proc eye::measure {times values start data ui} {
    variable phases
    variable minimum_bits
    variable minimum_correlation
    set bits [expr {int(floor(([lindex $times end] - $start) / $ui + 1e-6))}]
    if {$bits < $minimum_bits} {
        reduce::fail [format "%d whole bits of %g s after %g s, at least %d are needed" \
            $bits $ui $start $minimum_bits]
    }

    # bit n of the grid is pattern bit offset + n when the latency is zero
    set offset [expr {round(($start - $data) / $ui)}]
    if {abs($start - $data - $offset * $ui) > 1e-3 * $ui} {
        reduce::fail "--from is not a whole number of bits after --data"
    }
    set pattern [prbs7::sequence]
    set signs [lmap bit $pattern {expr {$bit ? 1.0 : -1.0}}]
    set grid [grid $times $values $start $ui $bits]

    lassign [align $grid $signs] correlation phase shift
    if {$correlation < $minimum_correlation} {
        reduce::fail [format "the output does not follow the pattern (best correlation %.3f, at least %.2f needed)" \
            $correlation $minimum_correlation]
    }

    # The sample at phase k of bit n carries pattern bit n + shift, which is
    # bit n + offset sent (latency + phase/64) UI earlier, less the half UI
    # from the bit's start to its centre.
    set delay [expr {($offset - $shift) % 127}]
    set latency [expr {$delay + double($phase) / $phases - 0.5}]
    if {$latency < 0} {
        set latency [expr {$latency + 127}]
    }
    lassign [height $grid $pattern $phase $shift] height best
    list $latency $height $correlation [opening $grid $pattern $best $shift]
}

proc eye::main {arguments} {
    set options [reduce::options $arguments {dir {} ui {} emf {} from {} data {} opening 0}]
    if {[dict get $options opening] ni {0 1}} {
        reduce::fail "--opening [dict get $options opening] is neither 0 nor 1"
    }
    set ui [reduce::positive $options ui]
    set emf [reduce::positive $options emf]
    set start [dict get $options from]
    set data [dict get $options data]
    foreach {name value} [list from $start data $data] {
        if {![reduce::finite $value] || $value < 0} {
            reduce::fail "--$name $value is not a time at or after 0"
        }
    }
    if {$start < $data} {
        reduce::fail "--from $start comes before the data starts at $data"
    }

    lassign [load [file join [dict get $options dir] eye.txt] $start] times values
    lassign [measure $times $values $start $data $ui] latency height correlation opening

    # printed ahead of the height, so that a closed eye still reads as no opening
    if {[dict get $options opening]} {
        reduce::figure opening_ui {
            set opening
        }
    }
    if {$height <= 0} {
        reduce::fail [format "the eye is closed (inner height %.4g V at the best phase)" $height]
    }
    reduce::figure height_db {
        expr {20.0 * log10($height / ($emf / 2.0))}
    }
    reduce::figure latency_ps {
        expr {$latency * $ui * 1e12}
    }
    reduce::figure correlation {
        set correlation
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reduce::run {eye::main $argv}
}
