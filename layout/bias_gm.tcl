proc i {v} { return [expr {int(round($v * 200.0))}] }

# everything right of the core row is drawn shifted by dx
set dx 0.0

proc rect {layer x0 y0 x1 y1} {
    global dx
    box values [i [expr {$x0 + $dx}]] [i $y0] [i [expr {$x1 + $dx}]] [i $y1]
    paint $layer
}

# generated cell with its origin at x y, orient h mirrors left to right
proc place {cell x y {orient 0}} {
    global dx
    return [getcell $cell $orient child 0 0 parent [i [expr {$x + $dx}]] [i $y]]
}

# contact area with both metals grown around it
# Magic does not count a subcell's metal as the cut's surround
proc via {type lower upper x0 y0 x1 y1 {grow 0.06}} {
    rect $lower [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $upper [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $type $x0 $y0 $x1 $y1
}
proc via1 {x0 y0 x1 y1} { via via1 m1 m2 $x0 $y0 $x1 $y1 }
proc via2 {x0 y0 x1 y1} { via via2 m2 m3 $x0 $y0 $x1 $y1 0.07 }
proc via3 {x0 y0 x1 y1} { via via3 m3 m4 $x0 $y0 $x1 $y1 0.07 }
proc stack12 {x0 y0 x1 y1} {
    via1 $x0 $y0 $x1 $y1
    via2 $x0 $y0 $x1 $y1
}

# tap strip, 0.6 um wide, met1 optional
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    if {$kind eq "p"} { set diff psd ; set cont psc } else { set diff nsd ; set cont nsc }
    rect $diff $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    if {$horizontal} {
        set c [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + 0.12}] [expr {$c - 0.085}] [expr {$x1 - 0.12}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$c - 0.085}] [expr {$y0 + 0.12}] [expr {$c + 0.085}] [expr {$y1 - 0.12}]]
    }
    rect $cont {*}$cut
    if {$metal} {
        rect m1 $x0 $y0 $x1 $y1
        rect mcon {*}$cut
    }
}

proc ring {kind x0 y0 x1 y1} {
    tap $kind $x0 $y0 $x1 [expr {$y0 + 0.6}]
    tap $kind $x0 [expr {$y1 - 0.6}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0 + 0.6}] $y1
    tap $kind [expr {$x1 - 0.6}] $y0 $x1 $y1
}

proc pin {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make
}

# device cells

set pmos_row_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 10 l 3 nf 30 topc 1 botc 1 guard 0]
array set ccell [list \
    1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 2 nf 1 topc 1 botc 1 guard 0] \
    8 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 2 nf 8 topc 1 botc 1 guard 0] \
    12 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 2 nf 12 topc 1 botc 1 guard 0] \
    16 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 2 nf 16 topc 1 botc 1 guard 0]]

set diode_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.5 nf 10 topc 1 botc 1 guard 0]
set rb_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 10.5 guard 0]
set start1_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 topc 1 botc 1 guard 0]
set start3_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 16 nf 1 topc 1 botc 1 guard 0]
set start5_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 topc 1 botc 1 guard 0]
set start4_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.42 l 0.5 nf 1 topc 1 botc 1 guard 0]
set start6_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 topc 1 botc 0 guard 0]
set diode_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.25 nf 2 topc 1 botc 1 guard 0]
set pd_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 1 topc 1 botc 0 guard 0]
set pd_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 topc 1 botc 0 guard 0]
set clamp_gate_n_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.15 nf 1 topc 1 botc 0 guard 0]
set clamp_gate_p_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 topc 1 botc 0 guard 0]
set clamp_vbn_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.15 nf 1 topc 1 botc 0 guard 0]
set clamp_vbp_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 0.15 nf 1 topc 1 botc 0 guard 0]
set decap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

load bias_gm
snap internal

# floorplan
# the core row at L = 2 um pushes the start-up and the caps right by this much
set shift 61.0
set width [expr {215.3 + $shift}]
set height 70.0
set rail 2.0

# power-down row over the core row, its top gate contacts at this height,
# and inject crossing from the start-up to xstart6 on met4 at this one
set pd_gate_y 27.6
set inject_y 26.325

# bus area between the nmos and pmos groups, met2
set bus_x0 20.0
set gate_n_bus {12.2 13.4}
set gate_p_bus {14.0 15.2}
set vbn_bus {15.8 17.0}
set sense_bus {17.6 18.8}
set vbp_bus {19.4 20.6}

proc bus_via2 {x bus {half 0.3}} {
    via2 [expr {$x - $half}] [expr {[lindex $bus 0] + 0.2}] [expr {$x + $half}] [expr {[lindex $bus 1] - 0.2}]
}

# rails, met1 and met2 with via1 all along
rect m1 0 0 $width $rail
rect m2 0 0 $width $rail
rect via1 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
rect m1 0 [expr {$height - $rail}] $width $height
rect m2 0 [expr {$height - $rail}] $width $height
rect via1 0.3 [expr {$height - $rail + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]

# pmos mirror

# three rows of 13 units, a unit is two fingers around one drain
# F xfeed_n, P xcore_p1, K xcore_pk, S xstart2
# each device is symmetric about the row centre, the middle row swaps P and K
set xp 52.0
set ppitch 3.29
set prow_y {30.5 45.5 60.5}
set prow_pattern [list FFPFKFSFKFPFF FFKFPFSFPFKFF FFPFKFSFKFPFF]

proc pstrip {k} { global xp ppitch ; return [expr {$xp + ($k - 15) * $ppitch}] }
proc pfinger {f} { global xp ppitch ; return [expr {$xp + ($f - 14.5) * $ppitch}] }

# tracks over each row, offsets from the row centre
array set ptrack {vdd {-4.8 -3.2} gate_n {-2.8 -1.2} gate_p {-0.8 0.8} vbn {1.2 2.8} sense {3.2 4.8}}
array set pnet {F vbn P gate_n K gate_p S sense}

# met3 verticals at finger centres, clear of the nmos ones below
set pv_vdd [list [pfinger 0] [pfinger 29]]
set pv_gate_n [list [pfinger 6] [pfinger 23]]
set pv_gate_p [list [pfinger 9] [pfinger 20]]
set pv_vbn [pfinger 13]
set pv_vbp [pfinger 16]
set pv_sense [expr {[pstrip 15] - 1.0}]

ring n 1.0 23.6 103.0 67.2
rect nwell 0.6 23.2 103.4 67.6
rect m1 1.0 67.2 103.0 [expr {$height - $rail}]

# li taps between rows, the gate jumpers cross them on met1
tap n 1.0 37.7 103.0 38.3 0
tap n 1.0 52.7 103.0 53.3 0

foreach yp $prow_y pattern $prow_pattern {
    place $pmos_row_cell $xp $yp

    # strips to tracks
    for {set k 0} {$k <= 30} {incr k} {
        if {$k % 2 == 0 || $k == 1 || $k == 29} {
            set net vdd
        } else {
            set net $pnet([string index $pattern [expr {($k - 3) / 2}]])
        }
        set t $ptrack($net)
        set x [pstrip $k]
        via1 [expr {$x - 0.13}] [expr {$yp + [lindex $t 0] + 0.1}] [expr {$x + 0.13}] [expr {$yp + [lindex $t 1] - 0.1}]
    }
    set t $ptrack(vdd)
    rect m2 [expr {[pstrip 0] - 0.3}] [expr {$yp + [lindex $t 0]}] [expr {[pstrip 30] + 0.3}] [expr {$yp + [lindex $t 1]}]
    foreach net {gate_n gate_p vbn} {
        set t $ptrack($net)
        rect m2 [expr {[pstrip 3] - 0.3}] [expr {$yp + [lindex $t 0]}] [expr {[pstrip 27] + 0.3}] [expr {$yp + [lindex $t 1]}]
    }
    set t $ptrack(sense)
    rect m2 [expr {$pv_sense - 0.8}] [expr {$yp + [lindex $t 0]}] [expr {[pstrip 15] + 0.4}] [expr {$yp + [lindex $t 1]}]

    # landings on the verticals
    foreach {net xs} [list vdd $pv_vdd gate_n $pv_gate_n gate_p $pv_gate_p vbn $pv_vbn sense $pv_sense] {
        set t $ptrack($net)
        foreach x $xs {
            via2 [expr {$x - 0.4}] [expr {$yp + [lindex $t 0] + 0.2}] [expr {$x + 0.4}] [expr {$yp + [lindex $t 1] - 0.2}]
        }
    }

    # dummy fingers tied to their vdd strips at the top
    foreach {s0 s1 f0 f1} {0 1 0 1 29 30 28 29} {
        rect m1 [expr {[pstrip $s0] - 0.115}] [expr {$yp + 4.6}] [expr {[pstrip $s1] + 0.115}] [expr {$yp + 5.435}]
        rect m1 [expr {[pfinger $f0] - 1.48}] [expr {$yp + 5.205}] [expr {[pfinger $f1] + 1.48}] [expr {$yp + 5.435}]
    }
}

# gate bars, row 1 on top, row 2 both sides, row 3 at the bottom
set gx0 [expr {[pfinger 2] - 1.48}]
set gx1 [expr {[pfinger 27] + 1.48}]
foreach {yp side} [list [lindex $prow_y 0] 1 [lindex $prow_y 1] -1 [lindex $prow_y 1] 1 [lindex $prow_y 2] -1] {
    set a [expr {$yp + $side * 5.205}]
    set b [expr {$yp + $side * 5.435}]
    rect m1 $gx0 [expr {min($a,$b)}] $gx1 [expr {max($a,$b)}]
}

# jumpers between the rows, gate_p verticals land on two of them
foreach {ylo yhi} [list [expr {[lindex $prow_y 0] + 5.205}] [expr {[lindex $prow_y 1] - 5.205}] \
        [expr {[lindex $prow_y 1] + 5.205}] [expr {[lindex $prow_y 2] - 5.205}]] {
    foreach f {4 9 14 15 20 25} {
        set x [pfinger $f]
        rect m1 [expr {$x - 0.4}] $ylo [expr {$x + 0.4}] $yhi
    }
    foreach x $pv_gate_p {
        stack12 [expr {$x - 0.25}] [expr {$ylo + 0.8}] [expr {$x + 0.25}] [expr {$ylo + 1.4}]
    }
}

# pmos verticals
set ytop3 [expr {[lindex $prow_y 2] + 4.8}]
foreach x $pv_vdd {
    rect m3 [expr {$x - 0.6}] [expr {[lindex $prow_y 0] - 4.9}] [expr {$x + 0.6}] $height
    via2 [expr {$x - 0.4}] [expr {$height - $rail + 0.3}] [expr {$x + 0.4}] [expr {$height - 0.3}]
}
foreach x $pv_gate_n {
    rect m3 [expr {$x - 0.6}] [lindex $gate_n_bus 0] [expr {$x + 0.6}] $ytop3
    bus_via2 $x $gate_n_bus
}
foreach x $pv_gate_p {
    rect m3 [expr {$x - 0.6}] [lindex $gate_p_bus 0] [expr {$x + 0.6}] $ytop3
    bus_via2 $x $gate_p_bus
}
rect m3 [expr {$pv_sense - 0.6}] [lindex $sense_bus 0] [expr {$pv_sense + 0.6}] $ytop3
bus_via2 $pv_sense $sense_bus
rect m3 [expr {$pv_vbn - 0.6}] [lindex $vbn_bus 0] [expr {$pv_vbn + 0.6}] $height
bus_via2 $pv_vbn $vbn_bus
rect m3 [expr {$pv_vbp - 0.6}] [lindex $vbp_bus 0] [expr {$pv_vbp + 0.6}] $height
bus_via2 $pv_vbp $vbp_bus

# nmos core row

# n1 and nk interleaved and symmetric about the row centre, xfeed_p
# between the two halves of each xcore_n1 group, nk groups on their own
# diffusion because their sources are source_k
set yn 7.0
set cpitch 2.29
set dpitch 0.79
set group_gap 0.8

set lower_track [list [expr {$yn - 2.3}] [expr {$yn - 0.3}]]
set upper_track [list [expr {$yn + 0.3}] [expr {$yn + 2.3}]]
set gate_bar_top [list [expr {$yn + 2.66}] [expr {$yn + 2.89}]]
set gate_bar_bottom [list [expr {$yn - 2.89}] [expr {$yn - 2.66}]]

# kind and finger count, left to right
# an m group is two fingers of xcore_n1, eight of xfeed_p, two of xcore_n1
set cgroups {
    dummy_left dummy 1
    k_left k 8
    m_left m 12
    k_middle k 16
    m_right m 12
    k_right k 8
    dummy_right dummy 1
}
# first strip of each group
set x 17.8
foreach {name kind nf} $cgroups {
    set first($name) $x
    set x [expr {$x + $nf * $cpitch + $group_gap}]
}
proc cstrip {name k} { global first cpitch ; return [expr {$first($name) + $k * $cpitch}] }
proc cfinger {name f} { global first cpitch ; return [expr {$first($name) + ($f + 0.5) * $cpitch}] }

# vbn diode at the right end of the row, one dummy finger each side
set diode_first [expr {[cstrip dummy_right 1] + $group_gap}]
proc dstrip {k} { global diode_first dpitch ; return [expr {$diode_first + $k * $dpitch}] }
proc dfinger {f} { global diode_first dpitch ; return [expr {$diode_first + ($f + 0.5) * $dpitch}] }

set core_x1 [expr {[dstrip 10] + 1.6}]
ring p 16.2 2.6 $core_x1 11.6
rect m1 0.8 $rail $core_x1 2.6

proc strip_via {x track} {
    via1 [expr {$x - 0.13}] [expr {[lindex $track 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $track 1] - 0.1}]
}
proc track {x0 x1 track} {
    rect m2 [expr {$x0 - 0.25}] [lindex $track 0] [expr {$x1 + 0.25}] [lindex $track 1]
}

# m2 from the lower track down to the vss rail
proc vss_drop {x} {
    global lower_track
    rect m2 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {[lindex $lower_track 0] + 0.1}]
}

# m3 from the upper track up to a bus
proc drain_riser {x bus} {
    global upper_track
    rect m3 [expr {$x - 0.4}] [lindex $upper_track 0] [expr {$x + 0.4}] [lindex $bus 1]
    via2 [expr {$x - 0.15}] [expr {[lindex $upper_track 0] + 0.3}] [expr {$x + 0.15}] [expr {[lindex $upper_track 1] - 0.3}]
    via2 [expr {$x - 0.15}] [expr {[lindex $bus 0] + 0.2}] [expr {$x + 0.15}] [expr {[lindex $bus 1] - 0.2}]
}

# m2 from the gate bar up to the gate_n bus
proc gate_riser {x} {
    global yn gate_bar_top gate_n_bus
    rect m1 [expr {$x - 0.3}] [lindex $gate_bar_top 0] [expr {$x + 0.3}] [expr {$yn + 3.45}]
    via1 [expr {$x - 0.15}] [expr {$yn + 2.95}] [expr {$x + 0.15}] [expr {$yn + 3.25}]
    rect m2 [expr {$x - 0.21}] [expr {$yn + 2.89}] [expr {$x + 0.21}] [lindex $gate_n_bus 1]
}

foreach {name kind nf} $cgroups {
    place $ccell($nf) [expr {$first($name) + $nf * $cpitch / 2.0}] $yn
    set x0 [cstrip $name 0]
    set x1 [cstrip $name $nf]

    if {$kind eq "dummy"} {
        # every terminal to vss, down to the ring
        rect m1 [expr {$x0 - 0.115}] [lindex $gate_bar_bottom 0] [expr {$x1 + 0.115}] [lindex $gate_bar_top 1]
        rect m1 [expr {$x0 + 0.3}] 3.0 [expr {$x1 - 0.3}] [expr {$yn - 2.8}]
        continue
    }

    # sources on the lower track, drains on the upper
    for {set k 0} {$k <= $nf} {incr k} {
        set x [cstrip $name $k]
        if {$k % 2 == 0} {
            strip_via $x $lower_track
        } elseif {$kind eq "k" || ($k > 1 && $k < $nf - 1)} {
            strip_via $x $upper_track
        } else {
            # xcore_n1 drain into the gate bar
            rect m1 [expr {$x - 0.115}] [expr {$yn + 2.4}] [expr {$x + 0.115}] [lindex $gate_bar_top 1]
        }
    }
    track $x0 $x1 $lower_track
    if {$kind eq "k"} {
        track [cstrip $name 1] [cstrip $name [expr {$nf - 1}]] $upper_track
    } else {
        track [cstrip $name 3] [cstrip $name [expr {$nf - 3}]] $upper_track
    }
}

# gate_n bars over every gate of the core, top and bottom
set bar_x0 [expr {[cfinger k_left 0] - 0.98}]
set bar_x1 [expr {[cfinger k_right 7] + 0.98}]
rect m1 $bar_x0 [lindex $gate_bar_top 0] $bar_x1 [lindex $gate_bar_top 1]
rect m1 $bar_x0 [lindex $gate_bar_bottom 0] $bar_x1 [lindex $gate_bar_bottom 1]

# source_k on m3 over the lower track, from Rb to the last nk group
set source_k_bus [list [expr {$yn - 2.4}] [expr {$yn - 0.4}]]
rect m3 6.9 [lindex $source_k_bus 0] [expr {[cstrip k_right 8] + 0.25}] [lindex $source_k_bus 1]
foreach {name fingers} {k_left {1 4 6} k_middle {1 5 10 14} k_right {1 3 6}} {
    foreach f $fingers {
        set x [cfinger $name $f]
        via2 [expr {$x - 0.15}] [expr {[lindex $lower_track 0] + 0.3}] [expr {$x + 0.15}] [expr {[lindex $lower_track 1] - 0.3}]
    }
}

# risers clear of the pmos verticals that come down to the buses
foreach {name f} {k_left 3 k_left 6 k_middle 2 k_middle 7 k_middle 8 k_middle 13 k_right 1 k_right 4} {
    drain_riser [cfinger $name $f] $gate_p_bus
}
foreach {name f} {m_left 5 m_left 8 m_right 3 m_right 6} {
    drain_riser [cfinger $name $f] $vbp_bus
}
foreach {name f} {k_left 5 m_left 6 k_middle 5 k_middle 10 m_right 5 k_right 2} {
    gate_riser [cfinger $name $f]
}
foreach {name f} {m_left 1 m_left 4 m_left 10 m_right 1 m_right 7 m_right 10} {
    vss_drop [cfinger $name $f]
}

# vbn diode, fingers 1 to 8, sources outside and on the odd strips
place $diode_cell [expr {$diode_first + 5 * $dpitch}] $yn
for {set k 0} {$k <= 10} {incr k} {
    set x [dstrip $k]
    if {$k % 2 == 1 || $k == 0 || $k == 10} {
        strip_via $x $lower_track
    } else {
        strip_via $x $upper_track
        rect m1 [expr {$x - 0.115}] [expr {$yn + 2.4}] [expr {$x + 0.115}] [lindex $gate_bar_top 1]
    }
}
track [dstrip 0] [dstrip 10] $lower_track
track [dstrip 2] [dstrip 8] $upper_track
rect m1 [expr {[dfinger 1] - 0.23}] [lindex $gate_bar_top 0] [expr {[dfinger 8] + 0.23}] [lindex $gate_bar_top 1]

# end fingers tied to their outer strips
foreach {k f} {0 0 10 9} {
    set x [dstrip $k]
    rect m1 [expr {$x - 0.115}] [expr {$yn + 2.4}] [expr {$x + 0.115}] [lindex $gate_bar_top 1]
    rect m1 [expr {min($x, [dfinger $f]) - 0.115}] [lindex $gate_bar_top 0] \
        [expr {max($x, [dfinger $f]) + 0.115}] [lindex $gate_bar_top 1]
}
foreach f {2 6} { vss_drop [dfinger $f] }
drain_riser [dfinger 4] $vbn_bus

# buses
rect m2 $bus_x0 [lindex $gate_n_bus 0] [expr {116.5 + $shift}] [lindex $gate_n_bus 1]
rect m2 $bus_x0 [lindex $gate_p_bus 0] 145.5 [lindex $gate_p_bus 1]
rect m2 $bus_x0 [lindex $vbn_bus 0] [expr {181.2 + $shift}] [lindex $vbn_bus 1]
rect m2 $bus_x0 [lindex $sense_bus 0] [expr {127.2 + $shift}] [lindex $sense_bus 1]
rect m2 $bus_x0 [lindex $vbp_bus 0] [expr {181.2 + $shift}] [lindex $vbp_bus 1]

# Rb between two dummies
set yr 12.6
ring p 0.8 2.6 15.6 22.6

# slot to the core ring filled, Magic flags its ends beside the rail
rect m1 15.6 2.6 16.2 11.6
foreach x {4.0 8.1 12.2} {
    place $rb_cell $x $yr
}
foreach {x side} {4.0 1.4 12.2 15.0} {
    rect m1 [expr {$x - 1.405}] [expr {$yr - 7.27}] [expr {$x + 1.405}] [expr {$yr + 7.27}]
    rect m1 [expr {min($x, $side)}] [expr {$yr - 0.5}] [expr {max($x, $side)}] [expr {$yr + 0.5}]
}
# top head to the ring, bottom head to source_k
rect m1 6.7 [expr {$yr + 7.0}] 9.5 22.1
stack12 7.1 5.5 9.1 6.5

# start-up

set dx $shift

set sx0 107.0
set sx1 131.0
set start_x 108.6
set vdd_x 113.55
set sense_x 126.45

# nmos part
ring p $sx0 2.6 $sx1 11.6
rect m1 $sx0 $rail $sx1 2.6

# xstart3, long and thin, vss at the left, sense at the right
set y3 4.4
place $start3_cell 117.0 $y3
rect m1 107.6 [expr {$y3 - 0.21}] 108.97 [expr {$y3 + 0.21}]
rect m1 125.03 [expr {$y3 - 0.21}] 126.1 [expr {$y3 + 0.21}]
rect m1 126.0 [expr {$y3 - 0.45}] 126.9 [expr {$y3 + 0.45}]
stack12 126.15 [expr {$y3 - 0.3}] 126.75 [expr {$y3 + 0.3}]

# xstart3 gate bar up to the vbp bus on met3
set vbp_x 120.0
rect m1 [expr {$vbp_x - 0.4}] [expr {$y3 + 0.37}] [expr {$vbp_x + 0.4}] [expr {$y3 + 1.2}]
stack12 [expr {$vbp_x - 0.2}] [expr {$y3 + 0.5}] [expr {$vbp_x + 0.2}] [expr {$y3 + 1.1}]
rect m3 [expr {$vbp_x - 0.4}] [expr {$y3 + 0.4}] [expr {$vbp_x + 0.4}] [lindex $vbp_bus 1]
bus_via2 $vbp_x $vbp_bus 0.2

# xstart5 drain and xstart1 gate onto one start bar above xstart3
set y5 8.0
place $start5_cell 111.0 $y5
place $start1_cell 115.0 $y5
rect m1 107.6 [expr {$y5 - 0.21}] 110.72 [expr {$y5 + 0.21}]
rect m1 111.28 [expr {$y5 - 0.21}] 112.2 [expr {$y5 + 0.21}]
rect m1 111.9 6.0 112.2 [expr {$y5 + 0.21}]
rect m1 114.77 6.0 115.23 [expr {$y5 - 0.66}]
rect m1 108.1 6.0 115.23 6.4
rect m1 108.1 5.75 109.1 6.65
stack12 108.3 5.9 108.9 6.5

# xstart5 gate to the sense spine on met2
rect m1 110.7 [expr {$y5 + 0.37}] 111.3 [expr {$y5 + 1.3}]
via1 110.85 [expr {$y5 + 0.85}] 111.15 [expr {$y5 + 1.15}]
rect m2 110.79 [expr {$y5 + 0.75}] 126.91 [expr {$y5 + 1.25}]
via2 126.15 [expr {$y5 + 0.8}] 126.75 [expr {$y5 + 1.2}]

# xstart1 source up to gate_n, drain to the inject spine
rect m1 115.28 [expr {$y5 - 0.5}] 116.3 [expr {$y5 + 0.5}]
rect m1 115.9 [expr {$y5 - 0.5}] 116.3 [expr {$y5 + 2.2}]
via1 115.95 [expr {$y5 + 1.7}] 116.25 [expr {$y5 + 2.0}]
rect m2 115.89 [expr {$y5 + 1.64}] 116.31 [lindex $gate_n_bus 1]
rect m1 113.3 [expr {$y5 - 0.5}] 114.72 [expr {$y5 + 0.5}]
rect m1 113.15 [expr {$y5 - 0.7}] 113.95 [expr {$y5 + 0.5}]
stack12 113.35 [expr {$y5 - 0.4}] 113.75 [expr {$y5 + 0.2}]

# pmos part
set yq 28.6
ring n $sx0 23.6 $sx1 33.0
rect nwell [expr {$sx0 - 0.4}] 23.2 [expr {$sx1 + 0.4}] 33.4
rect m1 120.0 33.0 121.0 [expr {$height - $rail}]

# xdiode_p, one gate contact a finger below 0.26 um, both tied to the drain
set xd 111.5
place $diode_p_cell $xd $yq
rect m1 107.6 [expr {$yq - 0.6}] [expr {$xd - 0.425}] [expr {$yq + 0.6}]
rect m1 [expr {$xd - 0.115}] [expr {$yq + 2.5}] [expr {$xd + 0.115}] [expr {$yq + 2.935}]
rect m1 $xd [expr {$yq + 2.705}] [expr {$xd + 0.2}] [expr {$yq + 2.935}]
rect m1 [expr {$xd - 0.115}] [expr {$yq - 2.935}] [expr {$xd + 0.115}] [expr {$yq - 2.5}]
rect m1 [expr {$xd - 0.2}] [expr {$yq - 2.935}] $xd [expr {$yq - 2.705}]
via1 [expr {$xd - 0.13}] [expr {$yq - 2.2}] [expr {$xd + 0.13}] [expr {$yq - 1.7}]
rect m2 [expr {$xd - 0.19}] [lindex $vbp_bus 0] [expr {$xd + 0.19}] [expr {$yq - 1.64}]

# xstart4, source with the diode's right source onto the vdd spine
set x4 118.0
place $start4_cell $x4 $yq
rect m1 [expr {$xd + 0.425}] [expr {$yq - 0.21}] [expr {$x4 - 0.28}] [expr {$yq + 0.21}]
rect m1 [expr {$vdd_x - 0.4}] [expr {$yq - 0.4}] [expr {$vdd_x + 0.4}] [expr {$yq + 0.4}]
stack12 [expr {$vdd_x - 0.2}] [expr {$yq - 0.25}] [expr {$vdd_x + 0.2}] [expr {$yq + 0.25}]

# xstart4 drain to the start spine
rect m1 [expr {$x4 + 0.28}] [expr {$yq - 0.21}] [expr {$x4 + 1.6}] [expr {$yq + 0.21}]
rect m1 [expr {$x4 + 1.0}] [expr {$yq - 0.4}] [expr {$x4 + 1.6}] [expr {$yq + 0.4}]
via1 [expr {$x4 + 1.15}] [expr {$yq - 0.15}] [expr {$x4 + 1.45}] [expr {$yq + 0.15}]
rect m2 [expr {$x4 + 1.09}] [expr {$yq - 1.2}] [expr {$x4 + 1.51}] [expr {$yq + 0.21}]
rect m2 108.1 [expr {$yq - 1.2}] [expr {$x4 + 1.51}] [expr {$yq - 0.8}]
via2 108.3 [expr {$yq - 1.15}] 108.9 [expr {$yq - 0.85}]

# xstart4 gate to the sense spine
rect m1 [expr {$x4 - 0.23}] [expr {$yq + 0.415}] [expr {$x4 + 0.23}] [expr {$yq + 1.2}]
via1 [expr {$x4 - 0.15}] [expr {$yq + 0.8}] [expr {$x4 + 0.15}] [expr {$yq + 1.1}]
rect m2 [expr {$x4 - 0.21}] [expr {$yq + 0.74}] 126.91 [expr {$yq + 1.16}]
via2 126.15 [expr {$yq + 0.8}] 126.75 [expr {$yq + 1.1}]

# start-up spines on met3
rect m3 [expr {$start_x - 0.4}] 5.75 [expr {$start_x + 0.4}] [expr {$yq - 0.7}]
# the vdd spine's foot is inject, over to xstart6 on met4
rect m3 [expr {$vdd_x - 0.4}] [expr {$y5 - 0.5}] [expr {$vdd_x + 0.4}] [expr {$inject_y + 0.3}]
via3 [expr {$vdd_x - 0.2}] [expr {$inject_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$inject_y + 0.2}]
rect m3 [expr {$vdd_x - 0.4}] [expr {$inject_y + 0.6}] [expr {$vdd_x + 0.4}] $height
via2 [expr {$vdd_x - 0.25}] [expr {$height - $rail + 0.3}] [expr {$vdd_x + 0.25}] [expr {$height - 0.3}]
rect m3 [expr {$sense_x - 0.4}] [expr {$y3 - 0.45}] [expr {$sense_x + 0.4}] [expr {$yq + 1.23}]
bus_via2 $sense_x $sense_bus

# decoupling

# vbn caps below, vbp caps above, the left column mirrored so that
# both columns keep their bottom plate strips on the outside
set xc_left 162.43
set xc_right 198.49
set yc_n 17.7
set yc_p 50.6
set gap_x0 178.36
set gap_x1 182.56
set gap_c [expr {($gap_x0 + $gap_x1) / 2.0}]
foreach y [list $yc_n $yc_p] {
    place $decap_cell $xc_left $y h
    place $decap_cell $xc_right $y
}

# vss bottom plates onto the rail
foreach x [list $xc_left $xc_right] {
    rect m3 [expr {$x - 15.93}] 0.3 [expr {$x + 15.93}] [expr {$yc_n - 15.2}]
    via2 [expr {$x - 15.6}] 0.5 [expr {$x + 15.6}] 1.5
}

# vbn top plates joined on met4, down to the vbn bus in the gap
rect m4 [expr {$gap_x0 - 0.9}] 12.9 [expr {$gap_x1 + 0.9}] 14.1
rect m3 [expr {$gap_c - 0.5}] 12.8 [expr {$gap_c + 0.5}] 17.2
via3 [expr {$gap_c - 0.3}] 13.1 [expr {$gap_c + 0.3}] 13.9
bus_via2 $gap_c $vbn_bus

# vbp bottom plates joined in the gap, down to the vbp bus
rect m3 $gap_x0 [expr {$yc_p - 15.2}] $gap_x1 [expr {$yc_p + 15.2}]
rect m3 [expr {$gap_c - 0.5}] 19.2 [expr {$gap_c + 0.5}] [expr {$yc_p - 15.0}]
bus_via2 $gap_c $vbp_bus

# vdd top plates up to the rail
foreach x [list $xc_left $xc_right] s {1 -1} {
    set xa [expr {$x + $s * 1.0 - 13.0}]
    set xb [expr {$x + $s * 1.0 + 13.0}]
    rect m4 $xa [expr {$yc_p + 14.4}] $xb [expr {$height - 0.2}]
    rect m3 $xa [expr {$height - $rail + 0.1}] $xb [expr {$height - 0.1}]
    via3 [expr {$xa + 0.2}] [expr {$height - $rail + 0.3}] [expr {$xb - 0.2}] [expr {$height - 0.3}]
    via2 [expr {$xa + 0.2}] [expr {$height - $rail + 0.3}] [expr {$xb - 0.2}] [expr {$height - 0.3}]
}

set dx 0.0

# power-down

# drawn unshifted, over the right end of the core row
# pmos in their own well at the left, nmos at the right beside a vss riser,
# all tops aligned so that each group's top gate contacts meet one bar
set pd_ring_y0 21.6
set pd_ring_y1 30.6
set pd_bar [list [expr {$pd_gate_y + 0.6}] [expr {$pd_gate_y + 0.9}]]

proc pd_centre {w} { global pd_gate_y ; return [expr {$pd_gate_y - $w / 2.0 - 0.275}] }

# without a bottom gate contact the kit centres the cell on its box,
# which leaves the diffusion this far below the origin
array set pd_lift {n 0.155 p 0.18}
proc pd_place {cell kind x w} {
    global pd_lift
    place $cell $x [expr {[pd_centre $w] + $pd_lift($kind)}]
}

# strip on one side out to a strap down into the ring
proc pd_source {x w side} {
    global pd_ring_y0
    set y [pd_centre $w]
    set a [expr {$x + $side * 0.105}]
    set b [expr {$x + $side * 1.2}]
    rect m1 [expr {min($a, $b)}] [expr {$y - 0.21}] [expr {max($a, $b)}] [expr {$y + 0.21}]
    set a [expr {$x + $side * 0.8}]
    rect m1 [expr {min($a, $b)}] [expr {$pd_ring_y0 + 0.3}] [expr {max($a, $b)}] [expr {$y + 0.21}]
}

# strip on the other side out to a pad, returns the pad's centre
proc pd_drain {x w side} {
    set y [pd_centre $w]
    set a [expr {$x + $side * 0.105}]
    set b [expr {$x + $side * 1.3}]
    rect m1 [expr {min($a, $b)}] [expr {$y - 0.21}] [expr {max($a, $b)}] [expr {$y + 0.21}]
    set a [expr {$x + $side * 0.7}]
    rect m1 [expr {min($a, $b)}] [expr {$y - 0.3}] [expr {max($a, $b)}] [expr {$y + 0.3}]
    return [expr {$x + $side * 1.0}]
}

# top gate contact up to the bar or higher
proc pd_gate {x {top 0}} {
    global pd_gate_y pd_bar
    if {$top == 0} { set top [lindex $pd_bar 1] }
    rect m1 [expr {$x - 0.145}] [expr {$pd_gate_y - 0.115}] [expr {$x + 0.145}] $top
}

# pad up to m3 and down to a bus
proc pd_riser {x y bus} {
    stack12 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.4}] [lindex $bus 0] [expr {$x + 0.4}] [expr {$y + 0.22}]
    bus_via2 $x $bus
}

# pmos, xstart6 and xpd_p on pd, the clamps on pd_b
ring n 133.4 $pd_ring_y0 146.8 $pd_ring_y1
rect nwell 133.0 [expr {$pd_ring_y0 - 0.4}] 147.2 [expr {$pd_ring_y1 + 0.4}]
rect m1 133.4 $pd_ring_y1 134.4 [expr {$height - $rail}]
foreach {cell x w} [list $start6_cell 135.5 2 $pd_p_cell 138.5 1 \
        $clamp_gate_p_cell 141.5 2 $clamp_vbp_cell 144.5 4] {
    pd_place $cell p $x $w
    pd_source $x $w -1
    set pad($x) [pd_drain $x $w 1]
    pd_gate $x
}
rect m1 135.355 [lindex $pd_bar 0] 138.645 [lindex $pd_bar 1]
rect m1 139.2 [lindex $pd_bar 0] 144.645 [lindex $pd_bar 1]

# xpd_p drain straight up into the pd_b bar
rect m1 139.2 [pd_centre 1] 139.8 [lindex $pd_bar 1]

# xstart6 drain onto the inject crossing
set y [pd_centre 2]
stack12 [expr {$pad(135.5) - 0.15}] [expr {$y - 0.15}] [expr {$pad(135.5) + 0.15}] [expr {$y + 0.15}]
via3 [expr {$pad(135.5) - 0.2}] [expr {$y - 0.2}] [expr {$pad(135.5) + 0.2}] [expr {$y + 0.2}]
rect m4 [expr {$pad(135.5) - 0.27}] [expr {$inject_y - 0.3}] [expr {$vdd_x + $shift + 0.27}] [expr {$inject_y + 0.3}]

pd_riser $pad(141.5) [pd_centre 2] $gate_p_bus
pd_riser $pad(144.5) [pd_centre 4] $vbp_bus

# nmos, all on pd, xpd_n with its drain on the left strip facing the pmos
ring p 155.6 $pd_ring_y0 165.4 $pd_ring_y1
pd_place $pd_n_cell n 157.8 0.5
pd_source 157.8 0.5 1
set pad(157.8) [pd_drain 157.8 0.5 -1]
foreach {cell x w} [list $clamp_gate_n_cell 160.2 1 $clamp_vbn_cell 163.0 4] {
    pd_place $cell n $x $w
    pd_source $x $w -1
    set pad($x) [pd_drain $x $w 1]
}
foreach x {157.8 163.0} { pd_gate $x }
rect m1 157.655 [lindex $pd_bar 0] 163.145 [lindex $pd_bar 1]
pd_riser $pad(160.2) [pd_centre 1] $gate_n_bus
pd_riser $pad(163.0) [pd_centre 4] $vbn_bus

# vss riser in the slot between the core ring and the start-up ring
rect m3 166.25 0.3 167.25 23.8
via2 166.35 0.5 167.15 1.5
rect m1 164.8 22.8 167.3 23.8
stack12 166.45 23.0 167.05 23.6

# pd_b from the pmos gate bar over to xpd_n on met2
set y [pd_centre 0.5]
via1 144.35 [lindex $pd_bar 0] 144.65 [lindex $pd_bar 1]
rect m2 144.29 [expr {[lindex $pd_bar 0] - 0.06}] 157.01 [expr {[lindex $pd_bar 1] + 0.06}]
via1 [expr {$pad(157.8) - 0.15}] [expr {$y - 0.15}] [expr {$pad(157.8) + 0.15}] [expr {$y + 0.15}]
rect m2 [expr {$pad(157.8) - 0.21}] [expr {$y - 0.21}] [expr {$pad(157.8) + 0.21}] [lindex $pd_bar 1]

# pd on met2 above the bars, from the pin on met3
set y [expr {[lindex $pd_bar 1] + 0.8}]
rect m1 136.85 [lindex $pd_bar 0] 137.15 $y
via1 136.85 [expr {$y - 0.15}] 137.15 [expr {$y + 0.15}]
pd_gate 160.2 [expr {$y + 0.21}]
via1 160.05 [expr {$y - 0.15}] 160.35 [expr {$y + 0.15}]
rect m2 136.79 [expr {$y - 0.21}] 160.41 [expr {$y + 0.21}]
set pd_x 150.0
via2 [expr {$pd_x - 0.15}] [expr {$y - 0.15}] [expr {$pd_x + 0.15}] [expr {$y + 0.15}]
rect m3 [expr {$pd_x - 0.6}] [expr {$y - 0.22}] [expr {$pd_x + 0.6}] $height

# internal nets named for the benches
proc name_net {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
}
name_net gate_n m2 21.0 [lindex $gate_n_bus 0] 22.0 [lindex $gate_n_bus 1]
name_net gate_p m2 21.0 [lindex $gate_p_bus 0] 22.0 [lindex $gate_p_bus 1]
name_net sense m2 21.0 [lindex $sense_bus 0] 22.0 [lindex $sense_bus 1]
name_net source_k m3 10.0 [lindex $source_k_bus 0] 11.0 [lindex $source_k_bus 1]
name_net start m3 [expr {$start_x + $shift - 0.4}] 40.0 [expr {$start_x + $shift + 0.4}] 41.0

# pins
pin vdd m2 0 [expr {$height - $rail}] $width $height
pin vss m2 0 0 $width $rail
pin vbn m3 [expr {$pv_vbn - 0.6}] [expr {$height - 1.0}] [expr {$pv_vbn + 0.6}] $height
pin vbp m3 [expr {$pv_vbp - 0.6}] [expr {$height - 1.0}] [expr {$pv_vbp + 0.6}] $height
pin pd m3 [expr {$pd_x - 0.6}] [expr {$height - 1.0}] [expr {$pd_x + 0.6}] $height

select clear
gds write bias_gm.gds
quit -noprompt
