cellname create output_driver
load output_driver
box 0 0 0 0

# coordinates rounded to the 5 nm grid
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# generator cell placed with its origin at x y
proc place {cell name x y {flip 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    if {$flip} {sideways}
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# substrate ring on its centre line, li and p tap 0.17 wide
proc ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    # the kit's proc reads the box in internal units
    units internal
    sky130::subconn_guard_draw
    units microns
}

set width 90.0
set height 61.0

# floorplan
set rail 6.0
set xs 45.0
set ys 16.355
set yf 44.0
set xr 55.275
set yr 37.5
set xdl 4.56
set xp 8.64
set xn 16.5
set xdr 20.58
set xh 44.5
set yh 51.3
set xclamp 66.2
set yclamp 50.0

# followers as spice/output_driver.spice, fingers at the generator's 0.48 um pitch
set follower_length 0.18
set follower_nf 12
set follower_half [expr {$follower_nf / 2.0 * 0.48}]

# header as spice/output_driver.spice, 5 um fingers to fit below the vdd rail
set header_nf 80
set header_half [expr {$header_nf / 2.0 * 0.48}]

# channel and output buses
set sp_lo 31.0
set sp_hi 33.5
set sn_lo 28.0
set sn_hi 30.5
set op_lo 44.5
set op_hi 46.0
set on_lo 41.2
set on_hi 42.7

# drain bus above the source bars and below the top cell's vdd risers
set drain_lo 49.3
set drain_hi 54.3

# pd clear of vbn and of the top cell's vss risers on the bottom rail
set pd_x1 51.0
set pd_x2 52.5

# devices, generated before units are set to microns, which upsets the generators
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.5 nf 104 topc 1 botc 0 guard 1]
set follower [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 17 l $follower_length nf $follower_nf topc 1 botc 1 guard 0]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 17 l $follower_length nf 2 topc 1 botc 1 guard 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 0.83 nx 10 guard 1]
set header [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf $header_nf topc 1 botc 1 guard 1]
set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 1 topc 1 botc 0 guard 1]
load output_driver
units microns

place $sink xsink $xs $ys
place $dummy xdummy_left $xdl $yf
place $follower xfollow_p $xp $yf
place $follower xfollow_n $xn $yf 1
place $dummy xdummy_right $xdr $yf
place $resistor xrbt $xr $yr
place $header xheader $xh $yh
place $clamp xclamp_drain $xclamp $yclamp

# rails, met1 under met2, stitched
# met1 rail stops short, 0.28 um from the drain strips (wide metal spacing)
rect metal1 0 0 $width [expr {$rail - 0.1}]
rect metal2 0 0 $width $rail
rect via1 0.5 0.4 [expr {$width - 0.5}] [expr {$rail - 0.5}]
rect metal1 0 [expr {$height - $rail}] $width $height
rect metal2 0 [expr {$height - $rail}] $width $height
rect via1 0.5 [expr {$height - $rail + 0.4}] [expr {$width - 0.5}] [expr {$height - 0.4}]

# sink strips, k 0 to 104 at 0.79 pitch, offsets as the generator draws nf 104
# fingers 0, 1, 102 and 103 are dummies with every terminal on vss
proc sink_strip {k} {
    global xs
    return [expr {$xs - 41.08 + 0.79 * $k}]
}
proc sink_gate {g} {
    global xs
    return [expr {$xs - 40.685 + 0.79 * $g}]
}
set strip_bottom [expr {$ys - 10.155}]
set strip_top [expr {$ys + 9.845}]
set pad_bottom [expr {$ys + 10.005}]
set ring_top_lo [expr {$ys + 10.545}]
set ring_top_hi [expr {$ys + 10.715}]
set ring_bottom_lo [expr {$ys - 10.715}]
set ring_bottom_hi [expr {$ys - 10.545}]

# sink sources and dummy strips down into the vss rail
for {set k 0} {$k <= 104} {incr k} {
    if {$k % 2 == 0 || $k == 1 || $k == 103} {
        set x [sink_strip $k]
        rect metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$strip_bottom + 0.1}]
    }
}

# sink ring tied to the rail along its bottom side
rect mcon [expr {$xs - 41.3}] $ring_bottom_lo [expr {$xs + 41.3}] $ring_bottom_hi

# sink drain buses, ABBA over the 50 drain strips
set sink_p_lo 15.0
set sink_p_hi 18.0
set sink_n_lo 19.5
set sink_n_hi 22.5
set bus_left [expr {[sink_strip 3] - 0.3}]
set bus_right [expr {[sink_strip 101] + 0.3}]
rect metal2 $bus_left $sink_p_lo $bus_right $sink_p_hi
rect metal2 $bus_left $sink_n_lo $bus_right $sink_n_hi
for {set j 0} {$j < 50} {incr j} {
    set x [sink_strip [expr {3 + 2 * $j}]]
    if {$j % 4 == 0 || $j % 4 == 3} {
        rect via1 [expr {$x - 0.13}] [expr {$sink_p_lo + 0.1}] [expr {$x + 0.13}] [expr {$sink_p_hi - 0.1}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$sink_n_lo + 0.1}] [expr {$x + 0.13}] [expr {$sink_n_hi - 0.1}]
    }
}

# sink gate strap over fingers 2 to 101
set gate_strap_top [expr {$ys + 10.945}]
rect metal1 [expr {[sink_gate 2] - 0.23}] $pad_bottom [expr {[sink_gate 101] + 0.23}] $gate_strap_top

# sink dummy gates to the ring, and up to the upper rings
set left_blob_x1 [expr {$xs - 41.7}]
set left_blob_x2 [expr {[sink_gate 1] + 0.23}]
set right_blob_x1 [expr {[sink_gate 102] - 0.23}]
set right_blob_x2 [expr {$xs + 41.7}]
rect metal1 $left_blob_x1 $pad_bottom $left_blob_x2 [expr {$yf - 8.5}]
rect metal1 $right_blob_x1 $pad_bottom $right_blob_x2 [expr {$yr - 2.7}]
rect mcon [expr {$left_blob_x1 + 0.05}] $ring_top_lo [expr {$left_blob_x2 - 0.05}] $ring_top_hi
rect mcon [expr {$right_blob_x1 + 0.05}] $ring_top_lo [expr {$right_blob_x2 - 0.05}] $ring_top_hi

# vbn from the bottom edge to the gate strap
set vbn_x1 44.25
set vbn_x2 45.75
rect metal3 $vbn_x1 0 $vbn_x2 $gate_strap_top
rect metal2 [expr {$vbn_x1 - 0.1}] $pad_bottom [expr {$vbn_x2 + 0.1}] $gate_strap_top
# via1 and via2 side by side, magic keeps one contact type a plane
rect via1 $vbn_x1 [expr {$pad_bottom + 0.1}] 44.95 [expr {$gate_strap_top - 0.1}]
rect via2 45.05 [expr {$pad_bottom + 0.1}] [expr {$vbn_x2 - 0.1}] [expr {$gate_strap_top - 0.1}]

# channel buses for the follower sources
set channel_left 5.5
set channel_right 78.2
rect metal2 $channel_left $sp_lo $channel_right $sp_hi
rect metal2 $channel_left $sn_lo $channel_right $sn_hi

# sink buses up to the channel on met3, two bars a side
foreach {x net} {24.0 p 64.0 p 26.5 n 61.5 n} {
    if {$net eq "p"} {
        set lo $sink_p_lo; set hi $sink_p_hi; set top $sp_hi; set clo $sp_lo
    } else {
        set lo $sink_n_lo; set hi $sink_n_hi; set top $sn_hi; set clo $sn_lo
    }
    rect metal3 $x $lo [expr {$x + 2.0}] $top
    rect via2 [expr {$x + 0.1}] [expr {$lo + 0.1}] [expr {$x + 1.9}] [expr {$hi - 0.1}]
    rect via2 [expr {$x + 0.1}] [expr {$clo + 0.1}] [expr {$x + 1.9}] [expr {$top - 0.1}]
}

# follower ring and dummies
ring [expr {$xdl - 1.21}] [expr {$yf - 9.6}] [expr {$xdr + 1.21}] [expr {$yf + 9.6}]
set ring_left [expr {$xdl - 1.21}]
set ring_right [expr {$xdr + 1.21}]
rect metal1 [expr {$ring_left - 0.145}] [expr {$yf - 8.89}] [expr {$xdl + 0.595}] [expr {$yf + 8.89}]
rect metal1 [expr {$xdr - 0.595}] [expr {$yf - 8.89}] [expr {$ring_right + 0.145}] [expr {$yf + 8.89}]
rect mcon [expr {$ring_left - 0.085}] [expr {$yf - 8.0}] [expr {$ring_left + 0.085}] [expr {$yf + 8.0}]
rect mcon [expr {$ring_right - 0.085}] [expr {$yf - 8.0}] [expr {$ring_right + 0.085}] [expr {$yf + 8.0}]

# follower ring down to the sink ring on the left blob
rect mcon [expr {$left_blob_x1 + 0.05}] [expr {$yf - 9.685}] [expr {$left_blob_x2 - 0.05}] [expr {$yf - 9.515}]

# follower gate straps, connectors in the middle gap
set top_lo [expr {$yf + 8.66}]
set top_hi [expr {$yf + 9.4}]
set bot_lo [expr {$yf - 9.4}]
set bot_hi [expr {$yf - 8.66}]
# odd fingers have their poly contact at the top, even ones at the bottom
set strap_reach_top [expr {$follower_half - 0.575}]
set strap_reach_bottom [expr {$follower_half - 0.095}]
set connector_x1 [expr {$follower_half + 0.4}]
set connector_x2 [expr {$follower_half + 0.9}]
rect metal1 [expr {$xp - $strap_reach_top}] $top_lo [expr {$xp + $connector_x2}] $top_hi
rect metal1 [expr {$xp - $strap_reach_bottom}] $bot_lo [expr {$xp + $connector_x2}] $bot_hi
rect metal1 [expr {$xp + $connector_x1}] $bot_lo [expr {$xp + $connector_x2}] $top_hi
rect metal1 [expr {$xn - $connector_x2}] $top_lo [expr {$xn + $strap_reach_top}] $top_hi
rect metal1 [expr {$xn - $connector_x2}] $bot_lo [expr {$xn + $strap_reach_bottom}] $bot_hi
rect metal1 [expr {$xn - $connector_x2}] $bot_lo [expr {$xn - $connector_x1}] $top_hi

# inputs from the left edge on narrow met2, which carries gate current only
# in_n runs just under in_p's bottom strap, not over it
set in_p_line [list [expr {$yf + 9.36}] [expr {$yf + 9.66}]]
set in_n_line [list [expr {$yf - 9.7}] [expr {$yf - 9.4}]]
rect metal2 0 [lindex $in_p_line 0] [expr {$xp + $connector_x2}] [lindex $in_p_line 1]
rect metal2 [expr {$xp + $connector_x1}] $top_lo [expr {$xp + $connector_x2}] [lindex $in_p_line 1]
rect via1 [expr {$xp + $connector_x1 + 0.05}] [expr {$top_lo + 0.1}] [expr {$xp + $connector_x2 - 0.05}] [expr {$top_hi - 0.1}]
rect metal2 0 [lindex $in_n_line 0] [expr {$xn - $connector_x1}] [lindex $in_n_line 1]
rect metal2 [expr {$xn - $connector_x2}] [lindex $in_n_line 0] [expr {$xn - $connector_x1}] $bot_hi
rect via1 [expr {$xn - $connector_x2 + 0.05}] [expr {$bot_lo + 0.1}] [expr {$xn - $connector_x1 - 0.05}] [expr {$bot_hi - 0.1}]

# follower straps, drain on the even strips and source on the odd ones
# the outer strips are drains, which keeps diffusion off source_p and source_n
set straps {drain 5.3 8.3 source 1.8 4.8 drain -1.5 1.5 source -4.8 -1.8 drain -8.3 -5.3}
foreach {net lo hi} $straps {
    set ylo [expr {$yf + $lo}]
    set yhi [expr {$yf + $hi}]
    if {$net eq "drain"} {
        rect metal2 [expr {$xp - $follower_half - 0.13}] $ylo [expr {$xn + $follower_half + 0.13}] $yhi
    } else {
        rect metal2 [expr {$xp - $follower_half - 0.13}] $ylo [expr {$xp + $follower_half + 0.13}] $yhi
        rect metal2 [expr {$xn - $follower_half - 0.13}] $ylo [expr {$xn + $follower_half + 0.13}] $yhi
    }
    foreach xc [list $xp $xn] {
        for {set k 0} {$k <= $follower_nf} {incr k} {
            set x [expr {$xc - $follower_half + 0.48 * $k}]
            if {($net eq "drain") == ($k % 2 == 0)} {
                rect via1 [expr {$x - 0.13}] [expr {$ylo + 0.1}] [expr {$x + 0.13}] [expr {$yhi - 0.1}]
            }
        }
    }
}

# follower met3 bars, sources down to the channel and drains up to the header bus
set sp_x1 [expr {$xp - 2.5}]
set sp_x2 [expr {$xp - 0.3}]
set sn_x1 [expr {$xn + 0.3}]
set sn_x2 [expr {$xn + 2.5}]
set drain_x1 [expr {$xp + 0.3}]
set drain_x2 [expr {$xn - 0.3}]
rect metal3 $sp_x1 $sp_lo $sp_x2 [expr {$yf + 4.8}]
rect metal3 $sn_x1 $sn_lo $sn_x2 [expr {$yf + 4.8}]
rect metal3 $drain_x1 [expr {$yf - 8.3}] $drain_x2 $drain_hi
foreach {net lo hi} $straps {
    set ylo [expr {$yf + $lo + 0.1}]
    set yhi [expr {$yf + $hi - 0.1}]
    if {$net eq "drain"} {
        rect via2 [expr {$drain_x1 + 0.1}] $ylo [expr {$drain_x2 - 0.1}] $yhi
    } else {
        rect via2 [expr {$sp_x1 + 0.1}] $ylo [expr {$sp_x2 - 0.1}] $yhi
        rect via2 [expr {$sn_x1 + 0.1}] $ylo [expr {$sn_x2 - 0.1}] $yhi
    }
}
rect via2 [expr {$sp_x1 + 0.1}] [expr {$sp_lo + 0.1}] [expr {$sp_x2 - 0.1}] [expr {$sp_hi - 0.1}]
rect via2 [expr {$sn_x1 + 0.1}] [expr {$sn_lo + 0.1}] [expr {$sn_x2 - 0.1}] [expr {$sn_hi - 0.1}]

# header, sources on the even strips up into the vdd rail on a met2 plate
# drains on the odd strips to a met2 strap under the met3 drain bus
set header_left [expr {$xh - $header_half}]
set header_right [expr {$xh + $header_half}]
set header_drain_lo [expr {$yh - 2.4}]
set header_drain_hi [expr {$yh - 0.3}]
set header_source_lo [expr {$yh + 0.3}]
rect metal2 [expr {$header_left - 0.2}] $header_drain_lo [expr {$header_right + 0.2}] $header_drain_hi
rect metal2 [expr {$header_left - 0.2}] $header_source_lo [expr {$header_right + 0.2}] [expr {$height - $rail}]

# the strips are 0.23 wide, so met1 is widened past the ends of each via
for {set k 0} {$k <= $header_nf} {incr k} {
    set x [expr {$header_left + 0.48 * $k}]
    if {$k % 2 == 0} {
        set lo [expr {$header_source_lo + 0.1}]
        set hi [expr {$yh + 2.4}]
    } else {
        set lo [expr {$header_drain_lo + 0.1}]
        set hi [expr {$header_drain_hi - 0.1}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$lo - 0.05}] [expr {$x + 0.13}] [expr {$hi + 0.05}]
    rect via1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
}

# drain bus on met3 from the header to the followers' middle bar
rect metal3 $drain_x1 $drain_lo [expr {$header_right + 0.2}] $drain_hi
rect via2 [expr {$header_left - 0.1}] [expr {$drain_lo + 0.1}] [expr {$header_right + 0.1}] [expr {$header_drain_hi - 0.1}]

# header well ring to the vdd rail along its top side
rect mcon [expr {$header_left - 0.4}] [expr {$yh + 3.245}] [expr {$header_right + 0.4}] [expr {$yh + 3.415}]
# 0.28 um above the top gate strap, wide metal spacing to the rail
rect metal1 [expr {$header_left - 0.75}] [expr {$yh + 3.215}] [expr {$header_right + 0.75}] [expr {$height - $rail}]

# header gate straps over the contacts, joined at both ends outside the strips
set header_bottom_lo [expr {$yh - 2.935}]
set header_bottom_hi [expr {$yh - 2.705}]
set header_top_lo [expr {$yh + 2.705}]
set header_top_hi [expr {$yh + 2.935}]
rect metal1 [expr {$header_left - 0.75}] $header_bottom_lo [expr {$header_right + 0.75}] $header_bottom_hi
rect metal1 [expr {$header_left - 0.75}] $header_top_lo [expr {$header_right + 0.75}] $header_top_hi
rect metal1 [expr {$header_left - 0.75}] $header_bottom_lo [expr {$header_left - 0.3}] $header_top_hi
rect metal1 [expr {$header_right + 0.3}] $header_bottom_lo [expr {$header_right + 0.75}] $header_top_hi

# pd from the bottom edge to the header's bottom gate strap
set pd_lo [expr {$yh - 4.9}]
set pd_hi [expr {$yh - 2.8}]
rect metal3 $pd_x1 0 $pd_x2 $pd_hi
rect metal2 [expr {$pd_x1 - 0.1}] $pd_lo [expr {$pd_x2 + 0.1}] $pd_hi
rect metal1 [expr {$pd_x1 - 0.1}] $pd_lo [expr {$pd_x2 + 0.1}] $header_bottom_hi
rect via1 $pd_x1 [expr {$pd_lo + 0.1}] [expr {$pd_x1 + 0.7}] [expr {$pd_hi - 0.1}]
rect via2 [expr {$pd_x1 + 0.8}] [expr {$pd_lo + 0.1}] [expr {$pd_x2 - 0.1}] [expr {$pd_hi - 0.1}]

# drain clamp right of the header, drain on the left strip and source on the right
set clamp_drain [expr {$xclamp - 0.22}]
set clamp_source [expr {$xclamp + 0.22}]

# drain onto the header's met2 strap
set clamp_drain_lo [expr {$yclamp - 0.9}]
set clamp_drain_hi [expr {$yclamp + 0.6}]
rect metal2 [expr {$header_right + 0.2}] $header_drain_lo [expr {$clamp_drain + 0.13}] $header_drain_hi
rect metal1 [expr {$clamp_drain - 0.13}] [expr {$clamp_drain_lo - 0.05}] [expr {$clamp_drain + 0.13}] [expr {$clamp_drain_hi + 0.05}]
rect via1 [expr {$clamp_drain - 0.13}] $clamp_drain_lo [expr {$clamp_drain + 0.13}] $clamp_drain_hi

# gate to the header's gate strap, which carries pd
rect metal1 [expr {$header_right + 0.3}] [expr {$yclamp + 1.005}] [expr {$xclamp + 0.145}] [expr {$yclamp + 1.235}]

# source and guard ring to the vss rail on a met3 riser
# the riser keeps clear of the top cell's vss drop, which ends at x 68.63
set clamp_riser_x1 69.0
set clamp_riser_x2 70.3
set clamp_source_lo [expr {$yclamp - 0.9}]
set clamp_source_hi [expr {$yclamp + 0.4}]
rect metal1 [expr {$clamp_source - 0.115}] $clamp_source_lo $clamp_riser_x2 $clamp_source_hi
rect mcon [expr {$xclamp + 0.705}] [expr {$clamp_source_lo + 0.1}] [expr {$xclamp + 0.875}] [expr {$clamp_source_hi - 0.1}]
rect metal2 $clamp_riser_x1 $clamp_source_lo $clamp_riser_x2 $clamp_source_hi
rect via1 [expr {$clamp_riser_x1 + 0.05}] [expr {$clamp_source_lo + 0.1}] [expr {$clamp_riser_x1 + 0.55}] [expr {$clamp_source_hi - 0.1}]
rect via2 [expr {$clamp_riser_x1 + 0.65}] [expr {$clamp_source_lo + 0.1}] [expr {$clamp_riser_x2 - 0.1}] [expr {$clamp_source_hi - 0.1}]
rect metal3 $clamp_riser_x1 [expr {$rail - 1.0}] $clamp_riser_x2 $clamp_source_hi

# via2 on a met2 tab above the rail, since the rail's via1 fills its plane
rect metal2 $clamp_riser_x1 [expr {$rail - 1.0}] $clamp_riser_x2 [expr {$rail + 1.0}]
rect via2 [expr {$clamp_riser_x1 + 0.1}] [expr {$rail + 0.1}] [expr {$clamp_riser_x2 - 0.1}] [expr {$rail + 0.9}]

# resistors D P N N P P N N P D, heads at 0.39 to 2.435 um from the row centre
set order {d p n n p p n n p d}
set res_ring_left [expr {$xr - 31.375}]
set res_ring_right [expr {$xr + 31.375}]
set out_left 32.0
rect metal2 $out_left $op_lo $width $op_hi
rect metal2 $out_left $on_lo $width $on_hi
for {set k 0} {$k < 10} {incr k} {
    set xc [expr {$xr - 27.945 + 6.21 * $k}]
    set net [lindex $order $k]
    set head_bottom [expr {$yr - 2.435}]
    set head_top [expr {$yr + 2.435}]
    if {$net eq "d"} {
        # dummy heads to the ring
        if {$k == 0} {
            set x1 [expr {$res_ring_left - 0.145}]
            set x2 [expr {$xc - 2.6}]
        } else {
            set x1 [expr {$xc + 2.6}]
            set x2 [expr {$res_ring_right + 0.145}]
        }
        set xm [expr {$k == 0 ? $res_ring_left : $res_ring_right}]
        foreach {lo hi} [list $head_bottom [expr {$yr - 0.39}] [expr {$yr + 0.39}] $head_top] {
            rect metal1 $x1 $lo $x2 $hi
            rect mcon [expr {$xm - 0.085}] [expr {$lo + 0.1}] [expr {$xm + 0.085}] [expr {$hi - 0.1}]
        }
        continue
    }
    if {$net eq "p"} {
        set blo $sp_lo; set bhi $sp_hi; set tlo $op_lo; set thi $op_hi
    } else {
        set blo $sn_lo; set bhi $sn_hi; set tlo $on_lo; set thi $on_hi
    }
    rect metal1 [expr {$xc - 1.0}] $blo [expr {$xc + 1.0}] [expr {$head_bottom + 0.2}]
    rect via1 [expr {$xc - 0.9}] [expr {$blo + 0.1}] [expr {$xc + 0.9}] [expr {$bhi - 0.1}]
    # narrow where out_p crosses out_n
    rect metal1 [expr {$xc - 0.5}] [expr {$head_top - 0.2}] [expr {$xc + 0.5}] $thi
    rect via1 [expr {$xc - 0.4}] [expr {$tlo + 0.1}] [expr {$xc + 0.4}] [expr {$thi - 0.1}]
}

# resistor ring down to the sink ring on the right blob
rect mcon [expr {$right_blob_x1 + 0.05}] [expr {$yr - 3.145}] [expr {$right_blob_x2 - 0.05}] [expr {$yr - 2.975}]

# ports in .subckt order
pin vdd metal2 0 [expr {$height - $rail}] $width $height 1
pin vss metal2 0 0 $width $rail 2
pin in_p metal2 0 [lindex $in_p_line 0] 1.0 [lindex $in_p_line 1] 3
pin in_n metal2 0 [lindex $in_n_line 0] 1.0 [lindex $in_n_line 1] 4
pin out_p metal2 [expr {$width - 1.0}] $op_lo $width $op_hi 5
pin out_n metal2 [expr {$width - 1.0}] $on_lo $width $on_hi 6
pin vbn metal3 $vbn_x1 0 $vbn_x2 1.0 7
pin pd metal3 $pd_x1 0 $pd_x2 1.0 8

box 0 0 ${width}um ${height}um
gds write output_driver.gds
quit -noprompt
