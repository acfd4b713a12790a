package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root reduce eye.tcl]
source [file join $root reduce prbs7.tcl]
source [file join $root tests cases synthetic.tcl]
synthetic::workspace
unset -nocomplain env(SIGNOFF_DIR)

set ui 400e-12
set from 400.0508e-6
set data 400e-6
set pattern [prbs7::sequence]

# NRZ with 40 ps edges centred on the bit boundaries, on an uneven time grid
# of 5 to 25 ps steps or an even one of step, with the bits in before placed
# ahead of from
proc waveform {name levels {before {}} {delay 0.0} {step 0.0}} {
    global ui from
    set all [concat $before $levels]
    set begin [expr {$from - [llength $before] * $ui + $delay}]
    set end [expr {$begin + [llength $all] * $ui}]
    set last [expr {[llength $all] - 1}]
    expr {srand(7)}
    set times {}
    set values {}
    for {set t [expr {$begin - $delay}]} {$t < $end} {set t [expr {$t + ($step > 0 ? $step : 5e-12 + 20e-12 * rand())}]} {
        lappend times $t
    }
    lappend times $end
    foreach t $times {
        set n [expr {max(0, min($last, int(floor(($t - $begin) / $ui))))}]
        set position [expr {$t - $begin - $n * $ui}]
        set level [lindex $all $n]
        if {$position < 20e-12 && $n > 0} {
            set previous [lindex $all $n-1]
            set level [expr {$previous + ($position + 20e-12) / 40e-12 * ($level - $previous)}]
        } elseif {$position > $ui - 20e-12 && $n < $last} {
            set next [lindex $all $n+1]
            set level [expr {$level + ($position - $ui + 20e-12) / 40e-12 * ($next - $level)}]
        }
        lappend values $level
    }
    set directory [synthetic::folder $name]
    synthetic::write [file join $directory eye.txt] time $times [list vout real $values] 15
    return $directory
}

# levels from the main cursor, one post-cursor and the output common mode
proc levels {count cursor {post 0.0} {pattern {}}} {
    if {![llength $pattern]} {
        set pattern $::pattern
    }
    set previous 0
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [lindex $pattern [expr {$n % [llength $pattern]}]]
        lappend result [expr {0.7 + $cursor * ($bit ? 1 : -1) + $post * ($previous ? 1 : -1)}]
        set previous $bit
    }
    return $result
}

# large levels ahead of from that would close the eye if they were read
proc settling {} {
    expr {srand(11)}
    lmap n [lrepeat 40 0] {expr {0.7 + 0.5 * (rand() - 0.5)}}
}

proc eye {directory args} {
    global ui from data
    if {![llength $args]} {
        set args [list --ui $ui --emf 0.04 --from $from --data $data]
    }
    synthetic::run eye.tcl --dir $directory {*}$args
}

test eye-1.1 {clean NRZ of 0.2 V inner height against 20 mV half emf is 20 dB, no latency} -body {
    set result [eye [waveform clean [levels 254 0.1] [settling]]]
    set figures [synthetic::figures $result]
    list [dict get $result status] [synthetic::close_to [dict get $figures height_db] 20.0 1e-6] \
        [expr {abs([dict get $figures latency_ps]) <= 400.0 / 64}] \
        [synthetic::close_to [dict get $figures correlation] 1.0 0.02]
} -result {0 1 1 1}

# the pattern's own last bits ahead of from, so that a delayed copy brings
# no settling levels after from
proc lead {cursor {post 0.0}} {
    lrange [levels 254 $cursor $post] 214 253
}

test eye-1.4 {an output 1.5 UI late is found, with the same height} -body {
    global ui
    set result [eye [waveform late [levels 300 0.1] [lead 0.1] [expr {1.5 * $ui}]]]
    set figures [synthetic::figures $result]
    list [dict get $result status] [synthetic::close_to [dict get $figures height_db] 20.0 1e-6] \
        [expr {abs([dict get $figures latency_ps] - 600.0) <= 400.0 / 64}]
} -result {0 1 1}

test eye-1.5 {a latency of 0.3 UI is found to 1/64 UI} -body {
    global ui
    set result [eye [waveform slight [levels 300 0.1 0.02] [lead 0.1 0.02] [expr {0.3 * $ui}]]]
    set figures [synthetic::figures $result]
    list [dict get $result status] [expr {abs([dict get $figures latency_ps] - 120.0) <= 400.0 / 64}] \
        [synthetic::close_to [dict get $figures height_db] [expr {20.0 * log10(0.16 / 0.02)}] 1e-6]
} -result {0 1 1}

test eye-1.2 {one post-cursor of 20 mV leaves 0.16 V, 18.06 dB} -body {
    set result [eye [waveform isi [levels 254 0.1 0.02] [settling]]]
    set expected [expr {20.0 * log10(0.16 / 0.02)}]
    list [dict get $result status] [synthetic::close_to [dict get [synthetic::figures $result] height_db] $expected 1e-6]
} -result {0 1}

test eye-1.3 {the samples ahead of from are left out} -body {
    # the same waveform as eye-1.1 read from 40 bits earlier takes in the
    # settling levels, which close the eye
    global ui from
    set directory [waveform ahead [levels 254 0.1] [settling]]
    set early [expr {$from - 40 * $ui}]
    set result [eye $directory --ui $ui --emf 0.04 --from $early --data [expr {$early - 87 * $ui}]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test eye-1.6 {a late output of 2.5 UI with the pattern ahead of it} -body {
    global ui
    set result [eye [waveform later [levels 300 0.1] [lead 0.1] [expr {2.5 * $ui}]]]
    set figures [synthetic::figures $result]
    list [dict get $result status] [expr {abs([dict get $figures latency_ps] - 1000.0) <= 400.0 / 64}]
} -result {0 1}

test eye-2.1 {a stuck output fails} -body {
    set result [eye [waveform stuck [lrepeat 254 0.7]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*does not follow the pattern*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-2.6 {an inverted copy fails} -body {
    set result [eye [waveform inverted [levels 254 -0.1] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*inverted*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-2.7 {a 1.25 GHz clock carries no data and fails} -body {
    set result [eye [waveform clock [levels 254 0.1 0.0 {1 0}] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*does not follow the pattern*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-2.8 {a pattern with one bit in ten wrong has a closed eye and fails} -body {
    global pattern
    set wrong $pattern
    for {set n 3} {$n < 127} {incr n 10} {
        lset wrong $n [expr {1 - [lindex $wrong $n]}]
    }
    set result [eye [waveform wrong [levels 254 0.1 0.0 $wrong] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*eye is closed*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-2.2 {a stuck output with the tail of one edge after from is still closed} -body {
    # the settling bits end on an edge centred at from, which leaves a few
    # samples off the stuck level at the first phases
    set result [eye [waveform stuck_edge [lrepeat 254 0.7] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test eye-2.3 {127 bits after from are enough} -body {
    dict get [eye [waveform bits127 [levels 127 0.1] [settling]]] status
} -result 0

test eye-2.4 {126 bits after from fail} -body {
    set result [eye [waveform bits126 [levels 126 0.1] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*126 whole bits*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-2.5 {time stamps repeated by too few digits fail} -body {
    # nine digits resolve 1 ps at 400 us, and ngspice steps finer at edges
    set directory [synthetic::folder coarse]
    set channel [open [file join $directory eye.txt] w]
    puts $channel " time            vout           "
    puts $channel " 4.00050800e-04  7.00000000e-01 "
    puts $channel " 4.00050800e-04  7.10000000e-01 "
    puts $channel " 4.00050801e-04  7.20000000e-01 "
    close $channel
    set result [eye $directory]
    list [expr {[dict get $result status] != 0}] [string match "*not strictly increasing*" [dict get $result stderr]]
} -result {1 1}

test eye-3.1 {a missing eye.txt fails} -body {
    set result [eye [synthetic::folder empty]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test eye-3.2 {a garbled eye.txt fails} -body {
    set directory [waveform garbled [levels 254 0.1]]
    set channel [open [file join $directory eye.txt] a]
    puts $channel " 4.00200000000000e-04  7.0000000000000e-0l "
    close $channel
    set result [eye $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

test eye-3.3 {missing or wrong options fail} -body {
    global ui from data
    set directory [waveform options [levels 254 0.1]]
    lmap arguments [list [list --ui $ui --from $from --data $data] [list --ui $ui --emf 0 --from $from --data $data] \
        [list --ui -4e-10 --emf 0.04 --from $from --data $data] [list --ui $ui --emf 0.04 --from $from] \
        [list --ui $ui --emf 0.04 --from $from --data [expr {$from + $ui}]] \
        [list --ui $ui --emf 0.04 --from $from --data [expr {$data + 0.5 * $ui}]] \
        [list --ui $ui --emf 0.04 --from $from --data $data --phases 32]] {
        set result [eye $directory {*}$arguments]
        list [expr {[dict get $result status] != 0}] [dict get $result stdout]
    }
} -result [lrepeat 7 {1 {}}]

test eye-3.4 {a table cut off in its last row fails} -body {
    set directory [waveform truncated [levels 254 0.1]]
    set channel [open [file join $directory eye.txt] a]
    puts -nonewline $channel " 4.00200000000000e-04 "
    close $channel
    set result [eye $directory]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

# horizontal opening, asked with --opening 1
proc opened {directory} {
    global ui from data
    eye $directory --ui $ui --emf 0.04 --from $from --data $data --opening 1
}

test eye-4.1 {clean NRZ with 40 ps edges opens 380 ps of 400, to a phase} -body {
    # the inner height rises over 20 ps from each edge's centre and reaches
    # half the swing 10 ps in; a 1 ps grid keeps the ramps' corners, which
    # the uneven grid cuts
    set result [opened [waveform open_clean [levels 254 0.1] [settling] 0.0 1e-12]]
    set figures [synthetic::figures $result]
    list [dict get $result status] [expr {abs([dict get $figures opening_ui] - 0.95) <= 1.0 / 64}] \
        [synthetic::close_to [dict get $figures height_db] 20.0 1e-6]
} -result {0 1 1}

test eye-4.2 {the opening does not move with a 0.3 UI latency} -body {
    global ui
    set result [opened [waveform open_late [levels 300 0.1] [lead 0.1] [expr {0.3 * $ui}] 1e-12]]
    list [dict get $result status] [expr {abs([dict get [synthetic::figures $result] opening_ui] - 0.95) <= 1.0 / 64}]
} -result {0 1}

test eye-4.3 {one post-cursor of 20 mV narrows the opening to 373.5 ps} -body {
    # half the swing is 0.1 V, reached 14 ps after an edge's centre by the
    # lowest one and 12.5 ps before the next by the highest zero
    set result [opened [waveform open_isi [levels 254 0.1 0.02] [settling] 0.0 1e-12]]
    list [dict get $result status] [expr {abs([dict get [synthetic::figures $result] opening_ui] - 373.5 / 400) <= 1.0 / 64}]
} -result {0 1}

test eye-4.4 {a closed eye opens over no phase and still fails} -body {
    global pattern
    set wrong $pattern
    for {set n 3} {$n < 127} {incr n 10} {
        lset wrong $n [expr {1 - [lindex $wrong $n]}]
    }
    set result [opened [waveform open_wrong [levels 254 0.1 0.0 $wrong] [settling]]]
    list [expr {[dict get $result status] != 0}] [string trim [dict get $result stdout]] \
        [string match "*eye is closed*" [dict get $result stderr]]
} -result {1 {opening_ui = 0} 1}

test eye-4.5 {an inverted copy still fails with no figure} -body {
    set result [opened [waveform open_inverted [levels 254 -0.1] [settling]]]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout] \
        [string match "*inverted*" [dict get $result stderr]]
} -result {1 {} 1}

test eye-4.6 {--opening takes 0 or 1 only} -body {
    global ui from data
    set result [eye [waveform open_option [levels 254 0.1]] --ui $ui --emf 0.04 --from $from --data $data --opening 2]
    list [expr {[dict get $result status] != 0}] [dict get $result stdout]
} -result {1 {}}

synthetic::cleanup
cleanupTests
