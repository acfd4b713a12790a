snap internal

# um to internal units (5 nm)
proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

# place a generated cell with its origin at x y
proc place {cell x y {orient 0}} {
    return [getcell $cell $orient child 0 0 parent [i $x] [i $y]]
}

# via1 with both metals, drawn area includes the 55 nm border
# Magic does not count a subcell's met1 as the cut's surround, so the
# metals reach 50 nm past the cut area along y
proc via1 {x0 y0 x1 y1} {
    rect m1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect via1 $x0 $y0 $x1 $y1
}

proc via2 {x0 y0 x1 y1} {
    rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect via2 $x0 $y0 $x1 $y1
}

# tap strip, 0.6 um wide, met1 optional
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    if {$kind eq "p"} { set diff psd ; set cont psc } else { set diff nsd ; set cont nsc }
    rect $diff $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    if {$horizontal} {
        set c [expr {($y0 + $y1) / 2.0}]
        rect $cont [expr {$x0 + 0.12}] [expr {$c - 0.085}] [expr {$x1 - 0.12}] [expr {$c + 0.085}]
        if {$metal} {
            rect m1 $x0 $y0 $x1 $y1
            rect mcon [expr {$x0 + 0.12}] [expr {$c - 0.085}] [expr {$x1 - 0.12}] [expr {$c + 0.085}]
        }
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y0 + 0.12}] [expr {$c + 0.085}] [expr {$y1 - 0.12}]
        if {$metal} {
            rect m1 $x0 $y0 $x1 $y1
            rect mcon [expr {$c - 0.085}] [expr {$y0 + 0.12}] [expr {$c + 0.085}] [expr {$y1 - 0.12}]
        }
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make
}

# device cells

# The generator's source is the middle column, here the drain. Its met1
# covers only the part under the drain's own bus (top or bottom) and the
# outer columns only the middle, so that no bus crosses another net's met1.
set pair_top_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 9 l 0.18 nf 2 topc 1 botc 1 guard 0 viasrc -30 viadrn 35]
set pair_bottom_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 9 l 0.18 nf 2 topc 1 botc 1 guard 0 viasrc +30 viadrn 35]
set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 64 topc 1 botc 1 guard 0]
set tail_dummy_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 2 topc 1 botc 1 guard 0]
# drain met1 over the middle 40 % only, clear of the vdd bus above it
set bleed_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 15.5 l 0.25 nf 10 topc 1 botc 1 guard 0 viasrc 40]
set bleed_dummy_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 15.5 l 0.25 nf 2 topc 1 botc 1 guard 0]
# Under 0.26 um length the generator contacts the fingers at alternate
# ends, so the header needs a gate bar on each side.
set header_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf 80 topc 1 botc 1 guard 0]
set keeper_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 0.15 nf 1 topc 1 botc 1 guard 0]
set rl_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 3.13 guard 0]
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l 4.18 guard 0]

# Under 0.26 um length the generator contacts each finger at one end only,
# alternating top and bottom. Bridge both heads of the unit at both ends
# and give each finger end three contacts, for about 4.8 ohm a side.
# The drain column keeps its contact only under its own met1, which takes
# two thirds of the drain li off the source li beside it. The drain current
# then runs up to 6 um along the diffusion, about 90 mV at the far end,
# harmless with the gate and drain at the same dc level.
set drain_cut 1.6
foreach cell [list $pair_top_cell $pair_bottom_cell] side [list 1 -1] {
load $cell
set a [expr {-$side * 4.53}]
set b [expr {$side * $drain_cut}]
box values [i -0.09] [i [expr {min($a,$b)}]] [i 0.09] [i [expr {max($a,$b)}]]
erase ndiffc
erase li
set a [expr {-$side * 4.44}]
box values [i -0.09] [i [expr {min($a,$b)}]] [i 0.09] [i [expr {max($a,$b)}]]
paint ndiff
foreach s {1 -1} {
    set a [expr {$s * 4.61}]
    set b [expr {$s * 5.62}]
    rect poly -0.405 [expr {min($a,$b)}] 0.405 [expr {max($a,$b)}]
    set a [expr {$s * 4.69}]
    set b [expr {$s * 5.58}]
    rect li -0.405 [expr {min($a,$b)}] 0.405 [expr {max($a,$b)}]
    set a [expr {$s * 4.66}]
    set b [expr {$s * 5.61}]
    rect m1 -0.385 [expr {min($a,$b)}] 0.385 [expr {max($a,$b)}]
    foreach x {-0.24 0.24} {
        foreach {c0 c1} {4.69 4.86 5.03 5.20 5.37 5.54} {
            set a [expr {$s * $c0}]
            set b [expr {$s * $c1}]
            rect pc [expr {$x - 0.085}] [expr {min($a,$b)}] [expr {$x + 0.085}] [expr {max($a,$b)}]
        }
        foreach {c0 c1} {4.69 4.86 5.05 5.22 5.41 5.58} {
            set a [expr {$s * $c0}]
            set b [expr {$s * $c1}]
            rect mcon [expr {$x - 0.085}] [expr {min($a,$b)}] [expr {$x + 0.085}] [expr {max($a,$b)}]
        }
    }
}
}

load input_stage
snap internal

# floorplan
set width 68.5
set y1 37.8
set y2 57.4
set base [expr {$y2 + 10.0}]
set height [expr {$base + 27.1}]
set xc 31.06
set rail 4.0

# rails, 4 um of met1 and met2 each for 20 mA, via1 all along
rect m1 0 0 $width $rail
rect m2 0 0 $width $rail
rect via1 0.2 0.2 [expr {$width - 0.2}] [expr {$rail - 0.2}]
rect m1 0 [expr {$height - $rail}] $width $height
rect m2 0 [expr {$height - $rail}] $width $height
rect via1 0.2 [expr {$height - $rail + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.2}]

# substrate ring around tail and pair, shared middle side
set ring_x0 [expr {$xc - 28.7}]
set ring_x1 [expr {$xc + 28.7}]
tap p $ring_x0 4.6 $ring_x1 5.2
# li only along the pair, so the outer gate buses see no grounded met1
tap p $ring_x0 27.2 $ring_x1 27.8 0
tap p $ring_x0 $base $ring_x1 [expr {$base + 0.6}] 0
tap p $ring_x0 4.6 [expr {$ring_x0 + 0.6}] 27.8
# beside the pair the left side steps in past the input trunks, li only
# so that the gate buses cross it without met1
set pair_ring_x0 5.8
tap p $pair_ring_x0 27.8 [expr {$pair_ring_x0 + 0.6}] $base 0
tap p [expr {$ring_x1 - 0.6}] 4.6 $ring_x1 [expr {$base + 0.6}]
rect m1 $ring_x0 $rail $ring_x1 4.6

# tail

set yt 16.0
place $tail_cell $xc $yt
set pitch 0.79
for {set j -32} {$j <= 32} {incr j} {
    set x [expr {$xc + $j * $pitch}]
    if {$j % 2 == 0} {
        via1 [expr {$x - 0.13}] 6.6 [expr {$x + 0.13}] 14.9
    } else {
        via1 [expr {$x - 0.13}] 17.1 [expr {$x + 0.13}] 25.4
    }
}
set tx0 [expr {$xc - 25.6}]
set tx1 [expr {$xc + 25.6}]
rect m2 $tx0 $rail $tx1 15.0
rect m2 $tx0 17.0 $tx1 25.5

# gate bars over the pads of all 64 fingers
set gx0 [expr {$xc - 31.5 * $pitch - 0.23}]
set gx1 [expr {$xc + 31.5 * $pitch + 0.23}]
rect m1 $gx0 [expr {$yt - 10.39}] $gx1 [expr {$yt - 10.16}]
rect m1 $gx0 [expr {$yt + 10.16}] $gx1 [expr {$yt + 10.39}]

# vbn drops on the top bar
set xvbn $xc
rect m1 [expr {$xvbn - 0.5}] [expr {$yt + 10.16}] [expr {$xvbn + 0.5}] 27.0
via1 [expr {$xvbn - 0.45}] 26.25 [expr {$xvbn + 0.45}] 26.95
via2 [expr {$xvbn - 0.4}] 26.3 [expr {$xvbn + 0.4}] 26.9
rect m3 [expr {$xvbn - 1.0}] 0 [expr {$xvbn + 1.0}] 27.0

# tail dummies, all terminals to vss
foreach s {-1 1} {
    set xd [expr {$xc + $s * 26.63}]
    place $tail_dummy_cell $xd $yt
    rect m1 [expr {$xd - 0.905}] [expr {$yt - 10.39}] [expr {$xd + 0.905}] [expr {$yt + 10.39}]
    if {$s < 0} {
        rect m1 $ring_x0 [expr {$yt - 1.0}] $xd [expr {$yt + 1.0}]
    } else {
        rect m1 $xd [expr {$yt - 1.0}] $ring_x1 [expr {$yt + 1.0}]
    }
}

# input pair

# A is xpair_p (gate in_p, drain out_n), B is xpair_n (gate in_n, drain out_p)
set row1 {}
for {set k 0} {$k < 30} {incr k} { lappend row1 [string index ABBA [expr {$k % 4}]] }
set row2 [lreverse $row1]

set upitch 1.52
set trunk_p {1.6 2.8}
set trunk_n {4.2 5.4}
set trunk_on {57.2 58.6}
set trunk_op {60.4 61.8}

# bus bands as offsets from the row centre, narrow and spread apart
# because their side coupling sets most of the wiring load
set drain_bus {2.3 3.7}
set near_bus {4.6 6.2}
set far_bus {8.0 9.6}
set ux0 [expr {$xc - 14.5 * $upitch - 0.7}]
set ux1 [expr {$xc + 14.5 * $upitch + 0.7}]

proc unit_x {i} {
    global xc upitch
    return [expr {$xc + ($i - 15.5) * $upitch}]
}

# row buses: drains low and high, sources in the middle
# near gate bus over the pads, far gate bus beyond it
foreach {y pattern lo_net hi_net top_near bottom_near} [list \
        $y1 $row1 out_p out_n A B \
        $y2 $row2 out_n out_p B A] {
    for {set k 0} {$k < 32} {incr k} {
        set x [unit_x $k]
        if {$k == 0 || $k == 31} {
            place $pair_top_cell $x $y
            rect m1 [expr {$x - 0.595}] [expr {$y - 5.61}] [expr {$x + 0.595}] [expr {$y + 5.61}]
            if {$k == 0} {
                rect m1 $pair_ring_x0 [expr {$y - 1.0}] $x [expr {$y + 1.0}]
                rect mcon [expr {$pair_ring_x0 + 0.215}] [expr {$y - 0.9}] [expr {$pair_ring_x0 + 0.385}] [expr {$y + 0.9}]
            } else {
                rect m1 $x [expr {$y - 1.0}] $ring_x1 [expr {$y + 1.0}]
            }
            continue
        }
        set type [lindex $pattern [expr {$k - 1}]]
        set drain_net [expr {$type eq "A" ? "out_n" : "out_p"}]
        if {$drain_net eq $lo_net} {
            place $pair_bottom_cell $x $y
        } else {
            place $pair_top_cell $x $y
        }
        if {$drain_net eq $lo_net} {
            via1 [expr {$x - 0.13}] [expr {$y - [lindex $drain_bus 1] + 0.1}] [expr {$x + 0.13}] [expr {$y - [lindex $drain_bus 0] - 0.1}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$y + [lindex $drain_bus 0] + 0.1}] [expr {$x + 0.13}] [expr {$y + [lindex $drain_bus 1] - 0.1}]
        }
        foreach xs {-0.48 0.48} {
            via1 [expr {$x + $xs - 0.13}] [expr {$y - 1.0}] [expr {$x + $xs + 0.13}] [expr {$y + 1.0}]
        }
        foreach s {1 -1} near [list $top_near $bottom_near] {
            if {$type eq $near} {
                set a [expr {$y + $s * 4.66}]
                set b [expr {$y + $s * [lindex $near_bus 1]}]
                rect m1 [expr {$x - 0.385}] [expr {min($a,$b)}] [expr {$x + 0.385}] [expr {max($a,$b)}]
                set a [expr {$y + $s * ([lindex $near_bus 0] + 0.1)}]
                set b [expr {$y + $s * ([lindex $near_bus 1] - 0.1)}]
            } else {
                # narrow where it passes under the other side's bus
                set a [expr {$y + $s * 5.0}]
                set b [expr {$y + $s * ([lindex $far_bus 0] + 0.1)}]
                rect m1 [expr {$x - 0.1}] [expr {min($a,$b)}] [expr {$x + 0.1}] [expr {max($a,$b)}]
                set a [expr {$y + $s * [lindex $far_bus 0]}]
                set b [expr {$y + $s * [lindex $far_bus 1]}]
                rect m1 [expr {$x - 0.385}] [expr {min($a,$b)}] [expr {$x + 0.385}] [expr {max($a,$b)}]
                set a [expr {$y + $s * ([lindex $far_bus 0] + 0.1)}]
                set b [expr {$y + $s * ([lindex $far_bus 1] - 0.1)}]
            }
            via1 [expr {$x - 0.355}] [expr {min($a,$b)}] [expr {$x + 0.355}] [expr {max($a,$b)}]
        }
    }

    # drain and source buses
    set lo_end [expr {$lo_net eq "out_n" ? [lindex $trunk_on 1] : [lindex $trunk_op 1]}]
    set hi_end [expr {$hi_net eq "out_n" ? [lindex $trunk_on 1] : [lindex $trunk_op 1]}]
    rect m2 $ux0 [expr {$y - [lindex $drain_bus 1]}] $lo_end [expr {$y - [lindex $drain_bus 0]}]
    rect m2 $ux0 [expr {$y + [lindex $drain_bus 0]}] $hi_end [expr {$y + [lindex $drain_bus 1]}]
    rect m2 $ux0 [expr {$y - 1.1}] $ux1 [expr {$y + 1.1}]
    foreach {net v0 v1} [list \
            $lo_net [expr {$y - [lindex $drain_bus 1] + 0.1}] [expr {$y - [lindex $drain_bus 0] - 0.1}] \
            $hi_net [expr {$y + [lindex $drain_bus 0] + 0.1}] [expr {$y + [lindex $drain_bus 1] - 0.1}]] {
        set t [expr {$net eq "out_n" ? $trunk_on : $trunk_op}]
        via2 [expr {[lindex $t 0] + 0.12}] $v0 [expr {[lindex $t 1] - 0.12}] $v1
    }

    # gate buses, each side to its trunk
    foreach s {1 -1} near [list $top_near $bottom_near] {
        foreach kind {near far} {
            if {$kind eq "near"} {
                set type $near
                set a [expr {$y + $s * [lindex $near_bus 0]}]
                set b [expr {$y + $s * [lindex $near_bus 1]}]
            } else {
                set type [expr {$near eq "A" ? "B" : "A"}]
                set a [expr {$y + $s * [lindex $far_bus 0]}]
                set b [expr {$y + $s * [lindex $far_bus 1]}]
            }
            set t [expr {$type eq "A" ? $trunk_p : $trunk_n}]
            set b0 [expr {min($a,$b)}]
            set b1 [expr {max($a,$b)}]
            rect m2 [lindex $t 0] $b0 $ux1 $b1
            via2 [expr {[lindex $t 0] + 0.12}] [expr {$b0 + 0.12}] [expr {[lindex $t 1] - 0.12}] [expr {$b1 - 0.12}]
        }
    }
}

# input trunks on met3
rect m3 [lindex $trunk_p 0] [expr {$y1 - 9.6}] [lindex $trunk_p 1] [expr {$y2 + 9.6}]
rect m3 [lindex $trunk_n 0] [expr {$y1 - 9.6}] [lindex $trunk_n 1] [expr {$y2 + 9.6}]

# tail straps from the tail device to both rows
foreach x {12.0 22.0 40.0 50.0} {
    rect m3 [expr {$x - 0.7}] 17.0 [expr {$x + 0.7}] [expr {$y2 + 1.1}]
    via2 [expr {$x - 0.56}] 17.2 [expr {$x + 0.56}] 25.3
    foreach y [list $y1 $y2] {
        via2 [expr {$x - 0.56}] [expr {$y - 0.9}] [expr {$x + 0.56}] [expr {$y + 0.9}]
    }
}

# resistors

# out buses under the row, fb buses over it
set rx0 8.8
set rpitch 4.1
set yrl [expr {$base + 7.585}]
set yrf [expr {$yrl + 0.525}]
set res_ring_x0 6.0
set res_ring_x1 48.5
tap p $res_ring_x0 $base [expr {$res_ring_x0 + 0.6}] [expr {$base + 15.8}]
tap p [expr {$res_ring_x1 - 0.6}] $base $res_ring_x1 [expr {$base + 15.8}]
# li only on top, the vdd stubs cross it on met1
tap p $res_ring_x0 [expr {$base + 15.2}] $res_ring_x1 [expr {$base + 15.8}] 0
rect mcon [expr {$res_ring_x0 + 0.215}] [expr {$base + 15.415}] [expr {$res_ring_x0 + 0.385}] [expr {$base + 15.585}]
rect mcon [expr {$res_ring_x1 - 0.385}] [expr {$base + 15.415}] [expr {$res_ring_x1 - 0.215}] [expr {$base + 15.585}]

# load bus under the header, about 1 um clear of the fb buses
# The header's top gate bar keeps 0.28 um from the rail, the spacing
# to met1 wider than 3 um.
set yh [expr {$height - $rail - 3.22}]
set load_bus [list [expr {$yh - 4.0}] [expr {$yh - 0.15}]]

set out_far [list [expr {$base + 1.0}] [expr {$base + 2.2}]]
set out_near [list [expr {$base + 2.5}] [expr {$base + 3.7}]]
set fb_near [list [expr {$base + 12.5}] [expr {$base + 13.5}]]
set fb_far [list [expr {$base + 13.8}] [expr {$base + 14.8}]]
rect m2 [expr {$rx0 + $rpitch - 1.5}] [lindex $out_near 0] [lindex $trunk_on 1] [lindex $out_near 1]
rect m2 [expr {$rx0 + 3 * $rpitch - 1.5}] [lindex $out_far 0] [lindex $trunk_op 1] [lindex $out_far 1]
via2 [expr {[lindex $trunk_on 0] + 0.12}] [expr {[lindex $out_near 0] + 0.1}] [expr {[lindex $trunk_on 1] - 0.12}] [expr {[lindex $out_near 1] - 0.1}]
via2 [expr {[lindex $trunk_op 0] + 0.12}] [expr {[lindex $out_far 0] + 0.1}] [expr {[lindex $trunk_op 1] - 0.12}] [expr {[lindex $out_far 1] - 0.1}]
rect m2 0 [lindex $fb_near 0] [expr {$rx0 + 7 * $rpitch + 1.5}] [lindex $fb_near 1]
rect m2 0 [lindex $fb_far 0] [expr {$rx0 + 5 * $rpitch + 1.5}] [lindex $fb_far 1]

set order {D RLp RFp RLn RFn RFn RLn RFp RLp D}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$rx0 + $k * $rpitch}]
    set kind [lindex $order $k]
    set x0 [expr {$x - 1.405}]
    set x1 [expr {$x + 1.405}]
    if {$kind eq "D"} {
        place $rl_cell $x $yrl
        rect m1 $x0 [expr {$yrl - 3.585}] $x1 [expr {$yrl + 3.585}]
        if {$k == 0} {
            rect m1 $res_ring_x0 [expr {$yrl - 1.0}] $x0 [expr {$yrl + 1.0}]
        } else {
            rect m1 $x1 [expr {$yrl - 1.0}] $res_ring_x1 [expr {$yrl + 1.0}]
        }
        continue
    }
    set side [string index $kind 2]
    if {[string range $kind 0 1] eq "RL"} {
        place $rl_cell $x $yrl
        set bottom [expr {$yrl - 3.585}]
        # top to the load bus, necked where it crosses the fb buses
        # 1.2 um of met1 and 14 vias for 2.5 mA, twice the ff_cold share
        set landing [lindex $load_bus 0]
        rect m1 $x0 [expr {$yrl + 1.54}] $x1 [expr {[lindex $fb_near 0] - 0.3}]
        rect m1 [expr {$x - 0.6}] [expr {[lindex $fb_near 0] - 0.3}] [expr {$x + 0.6}] [expr {$landing - 0.5}]
        rect m1 [expr {$x - 1.2}] [expr {$landing - 0.5}] [expr {$x + 1.2}] [expr {$landing + 0.9}]
        via1 [expr {$x - 1.1}] [expr {$landing + 0.05}] [expr {$x + 1.1}] [expr {$landing + 0.85}]
    } else {
        place $rf_cell $x $yrf
        set bottom [expr {$yrf - 4.11}]
        set fb [expr {$side eq "p" ? $fb_near : $fb_far}]
        if {$side eq "p"} {
            rect m1 $x0 [expr {$yrf + 2.065}] $x1 [lindex $fb 1]
        } else {
            rect m1 $x0 [expr {$yrf + 2.065}] $x1 [expr {[lindex $fb_near 0] - 0.3}]
            rect m1 [expr {$x - 0.5}] [expr {[lindex $fb_near 0] - 0.3}] [expr {$x + 0.5}] [lindex $fb 0]
            rect m1 $x0 [lindex $fb 0] $x1 [lindex $fb 1]
        }
        via1 [expr {$x0 + 0.03}] [expr {[lindex $fb 0] + 0.1}] [expr {$x1 - 0.03}] [expr {[lindex $fb 1] - 0.1}]
    }
    # bottom to out, p side feeds out_n
    set bus [expr {$side eq "p" ? $out_near : $out_far}]
    if {$side eq "p"} {
        rect m1 $x0 [lindex $bus 0] $x1 [expr {$bottom + 2.0}]
    } else {
        rect m1 $x0 [lindex $bus 0] $x1 [lindex $bus 1]
        rect m1 [expr {$x - 0.5}] [lindex $bus 1] [expr {$x + 0.5}] $bottom
        rect m1 $x0 $bottom $x1 [expr {$bottom + 2.0}]
    }
    via1 [expr {$x0 + 0.03}] [expr {[lindex $bus 0] + 0.1}] [expr {$x1 - 0.03}] [expr {[lindex $bus 1] - 0.1}]
}

# header

# centred on the resistor row, so that both sides see the same bus
# drains low onto the load bus, sources high onto a strap into the rail
set xh [expr {$rx0 + 4.5 * $rpitch}]
set hpitch 0.48
place $header_cell $xh $yh
for {set j -40} {$j <= 40} {incr j} {
    set x [expr {$xh + $j * $hpitch}]
    if {$j % 2 == 0} {
        via1 [expr {$x - 0.13}] [expr {$yh + 0.25}] [expr {$x + 0.13}] [expr {$yh + 2.35}]
    } else {
        via1 [expr {$x - 0.13}] [expr {$yh - 2.35}] [expr {$x + 0.13}] [expr {$yh - 0.25}]
    }
}
# 3.85 um of met2 for 10 mA, twice the ff_cold current
set hx0 [expr {$xh - 19.35}]
set hx1 [expr {$xh + 19.35}]
rect m2 $hx0 [lindex $load_bus 0] $hx1 [lindex $load_bus 1]
rect m2 $hx0 [expr {$yh + 0.15}] $hx1 [expr {$height - $rail}]

# gate bars over the pads, joined at the left end
set hgx0 [expr {$xh - 19.95}]
set hgx1 [expr {$xh + 19.105}]
rect m1 $hgx0 [expr {$yh - 2.935}] $hgx1 [expr {$yh - 2.705}]
rect m1 $hgx0 [expr {$yh + 2.705}] $hgx1 [expr {$yh + 2.935}]
rect m1 $hgx0 [expr {$yh - 2.935}] [expr {$xh - 19.65}] [expr {$yh + 2.935}]

# body tap under the rail
rect nwell [expr {$xh - 19.525}] [expr {$yh - 3.0}] [expr {$xh + 19.525}] [expr {$height - $rail + 1.1}]
tap n [expr {$xh - 19.3}] [expr {$height - $rail + 0.3}] [expr {$xh + 19.3}] [expr {$height - $rail + 0.9}]

# keepers

# one beside each input pin, the same way round
# the drain reaches the vdd line on li under the pd line
set xk 2.0
set vdd_line {0.1 0.5}
set pd_line {0.8 1.3}
foreach y [list $y1 $y2] {
    place $keeper_cell $xk $y
    via1 [expr {$xk + 0.09}] [expr {$y - 0.6}] [expr {$xk + 0.35}] [expr {$y + 0.6}]
    rect li [lindex $vdd_line 0] [expr {$y - 0.3}] [expr {$xk - 0.2}] [expr {$y + 0.3}]
    rect mcon 0.215 [expr {$y - 0.25}] 0.385 [expr {$y + 0.25}]
    foreach s {1 -1} {
        set a [expr {$y + $s * 5.16}]
        set b [expr {$y + $s * 5.39}]
        rect m1 [lindex $pd_line 0] [expr {min($a,$b)}] [expr {$xk + 0.145}] [expr {max($a,$b)}]
    }
}
rect m1 [lindex $vdd_line 0] [expr {$y1 - 0.3}] [lindex $vdd_line 1] [expr {$height - $rail}]

# pd up the left edge to the keepers and the header's gate bars
set xpd 1.0
rect m3 [expr {$xpd - 0.5}] 0 [expr {$xpd + 0.5}] 5.1
via2 [expr {$xpd - 0.4}] 4.5 [expr {$xpd + 0.4}] 5.0
via1 [expr {$xpd - 0.35}] 4.5 [expr {$xpd + 0.35}] 5.0
rect m1 [lindex $pd_line 0] 4.45 [lindex $pd_line 1] [expr {$yh + 0.3}]
rect m1 [lindex $pd_line 0] [expr {$yh - 0.3}] [expr {$xh - 19.65}] [expr {$yh + 0.3}]

# bleeds

set yb [expr {$base + 13.2}]
set bx0 51.5
set bleed_x [expr {$bx0 + 4.485}]
set bleed_nx [expr {$bx0 + 10.445}]
set bd0 [expr {$bx0 + 0.685}]
set bd1 [expr {$bx0 + 14.245}]
set nw_x0 50.2
set nw_x1 67.73
rect nwell $nw_x0 [expr {$base + 3.2}] $nw_x1 [expr {$base + 22.9}]
tap n 50.4 [expr {$base + 3.4}] 51.0 [expr {$base + 22.7}]
tap n 66.93 [expr {$base + 3.4}] 67.53 [expr {$base + 22.7}]
tap n 50.4 [expr {$base + 3.4}] 67.53 [expr {$base + 4.0}]
tap n 50.4 [expr {$base + 22.1}] 67.53 [expr {$base + 22.7}]
rect m1 50.4 [expr {$base + 22.7}] 67.53 [expr {$height - $rail}]

place $bleed_cell $bleed_x $yb
place $bleed_cell $bleed_nx $yb
foreach xd [list $bd0 $bd1] {
    place $bleed_dummy_cell $xd $yb
    rect m1 [expr {$xd - 0.655}] [expr {$yb - 8.185}] [expr {$xd + 0.655}] [expr {$yb + 8.185}]
}
rect m1 50.4 [expr {$yb - 1.0}] $bd0 [expr {$yb + 1.0}]
rect m1 $bd1 [expr {$yb - 1.0}] 67.53 [expr {$yb + 1.0}]

# vdd bus high, each out bus across its own device only
set vdd_bus [list [expr {$base + 16.6}] [expr {$base + 20.7}]]
set bout_n [list [expr {$yb - 0.7}] [expr {$yb + 0.7}]]
set bout_p $bout_n
set bpitch 0.54
foreach xb [list $bleed_x $bleed_nx] net {out_n out_p} {
    for {set j -5} {$j <= 5} {incr j} {
        set x [expr {$xb + $j * $bpitch}]
        if {$j % 2 != 0} {
            set bus $vdd_bus
        } elseif {$net eq "out_n"} {
            set bus $bout_n
        } else {
            set bus $bout_p
        }
        via1 [expr {$x - 0.13}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $bus 1] - 0.1}]
    }
}
set bbx0 [expr {$bleed_x - 2.8}]
set bbx1 [expr {$bleed_nx + 2.8}]
rect m2 $bbx0 [lindex $vdd_bus 0] $bbx1 [lindex $vdd_bus 1]
rect m2 $bbx0 [lindex $bout_n 0] [lindex $trunk_on 1] [lindex $bout_n 1]
rect m2 [expr {$bleed_nx - 2.3}] [lindex $bout_p 0] $bbx1 [lindex $bout_p 1]

# vbp lands on both gate bars, the vdd bus reaches the rail around it
set xvbp 63.8
rect m2 $bbx0 [lindex $vdd_bus 1] [expr {$xvbp - 1.0}] [expr {$height - $rail}]
set bgx0 [expr {$bleed_x - 4.5 * $bpitch - 0.145}]
set bgx1 [expr {$bleed_nx + 4.5 * $bpitch + 0.145}]
rect m1 $bgx0 [expr {$yb - 8.185}] $bgx1 [expr {$yb - 7.955}]
rect m1 $bgx0 [expr {$yb + 7.955}] $bgx1 [expr {$yb + 8.185}]
rect m1 [expr {$xvbp - 0.45}] [expr {$yb - 8.55}] [expr {$xvbp + 0.45}] [expr {$yb - 7.955}]
via1 [expr {$xvbp - 0.4}] [expr {$yb - 8.5}] [expr {$xvbp + 0.4}] [expr {$yb - 8.0}]
via2 [expr {$xvbp - 0.4}] [expr {$yb - 8.5}] [expr {$xvbp + 0.4}] [expr {$yb - 8.0}]
rect m1 [expr {$xvbp - 0.45}] [expr {$yb + 7.955}] [expr {$xvbp + 0.45}] [expr {$yb + 8.55}]
via1 [expr {$xvbp - 0.4}] [expr {$yb + 8.0}] [expr {$xvbp + 0.4}] [expr {$yb + 8.5}]
via2 [expr {$xvbp - 0.4}] [expr {$yb + 8.0}] [expr {$xvbp + 0.4}] [expr {$yb + 8.5}]
rect m3 [expr {$xvbp - 0.8}] 0 [expr {$xvbp + 0.8}] [expr {$yb + 8.6}]

# out trunks up to the bleed buses
rect m3 [lindex $trunk_on 0] [expr {$y1 - [lindex $drain_bus 1]}] [lindex $trunk_on 1] [lindex $bout_n 1]
rect m3 [lindex $trunk_op 0] [expr {$y1 - [lindex $drain_bus 1]}] [lindex $trunk_op 1] [lindex $bout_p 1]
via2 [expr {[lindex $trunk_on 0] + 0.12}] [expr {[lindex $bout_n 0] + 0.1}] [expr {[lindex $trunk_on 1] - 0.12}] [expr {[lindex $bout_n 1] - 0.1}]
via2 [expr {[lindex $trunk_op 0] + 0.12}] [expr {[lindex $bout_p 0] + 0.1}] [expr {[lindex $trunk_op 1] - 0.12}] [expr {[lindex $bout_p 1] - 0.1}]

# pins

rect m2 0 [expr {$y1 - 0.75}] [lindex $trunk_p 1] [expr {$y1 + 0.75}]
via2 [expr {[lindex $trunk_p 0] + 0.12}] [expr {$y1 - 0.65}] [expr {[lindex $trunk_p 1] - 0.12}] [expr {$y1 + 0.65}]
rect m2 0 [expr {$y2 - 0.75}] [lindex $trunk_n 1] [expr {$y2 + 0.75}]
via2 [expr {[lindex $trunk_n 0] + 0.12}] [expr {$y2 - 0.65}] [expr {[lindex $trunk_n 1] - 0.12}] [expr {$y2 + 0.65}]
rect m2 [lindex $trunk_op 1] [expr {$y1 - 4.3}] $width [expr {$y1 - 2.3}]
rect m2 [lindex $trunk_on 1] [expr {$y2 - 4.3}] $width [expr {$y2 - 2.3}]

pin in_p m2 0 [expr {$y1 - 0.75}] 1.0 [expr {$y1 + 0.75}]
pin in_n m2 0 [expr {$y2 - 0.75}] 1.0 [expr {$y2 + 0.75}]
pin fb_p m2 0 [lindex $fb_near 0] 1.0 [lindex $fb_near 1]
pin fb_n m2 0 [lindex $fb_far 0] 1.0 [lindex $fb_far 1]
pin out_p m2 [expr {$width - 1.0}] [expr {$y1 - 4.3}] $width [expr {$y1 - 2.3}]
pin out_n m2 [expr {$width - 1.0}] [expr {$y2 - 4.3}] $width [expr {$y2 - 2.3}]
pin vbn m3 [expr {$xvbn - 1.0}] 0 [expr {$xvbn + 1.0}] 1.0
pin vbp m3 [expr {$xvbp - 0.8}] 0 [expr {$xvbp + 0.8}] 1.0
pin pd m3 [expr {$xpd - 0.5}] 0 [expr {$xpd + 0.5}] 1.0
pin vss m2 0 0 $width $rail
pin vdd m2 0 [expr {$height - $rail}] $width $height

select clear
gds write input_stage.gds
quit -noprompt
