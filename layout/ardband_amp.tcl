proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [i $x] [i $y]
}

# contact area with both metals grown around it
proc via {type lower upper x0 y0 x1 y1 {grow 0.07}} {
    rect $lower [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $upper [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $type $x0 $y0 $x1 $y1
}
proc via2 {x0 y0 x1 y1} { via via2 m2 m3 $x0 $y0 $x1 $y1 }
proc via3 {x0 y0 x1 y1} { via via3 m3 m4 $x0 $y0 $x1 $y1 }

proc pin {name layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make
}

foreach block {bias_gm input_stage gain_stage output_driver} {
    gds read $block.gds
}

cellname rename (UNNAMED) ardband_amp
load ardband_amp
snap internal

# floorplan, signal from left to right, bias below
set x_input 0.0
set x_gain 80.5
set x_driver 179.44
set y_bias -80.0
# the driver sits as high as the gain stage's outputs rose with its
# degeneration capacitor, so that d2 keeps its length
set y_driver 7.16
place input_stage $x_input 0
place gain_stage $x_gain 0
place output_driver $x_driver $y_driver
place bias_gm 0 $y_bias

set left -14.0
set right 302.0
set top 106.0

# inputs, each pin joined to its own feedback return
rect m3 -8.0 37.05 -6.5 80.9
rect m2 $left 37.05 1.0 38.55
via2 -7.9 37.15 -6.6 38.45
rect m2 -8.0 79.9 1.0 80.9
via2 -7.9 80.0 -6.6 80.8

rect m3 -4.5 56.65 -3.0 82.2
rect m2 $left 56.65 1.0 58.15
via2 -4.4 56.75 -3.1 58.05
rect m2 -4.5 81.2 1.0 82.2
via2 -4.4 81.3 -3.1 82.1

# d1 straight across to the gain stage's outer gate buses
rect m2 68.0 33.5 76.5 35.5
rect m2 75.5 34.36 81.0 35.36

rect m2 68.0 53.1 76.5 55.1
rect m2 75.5 52.56 81.0 53.56

# d2 on 0.3 um met2, which carries only the followers' gate current
# d2 is the slowest node, so its wiring is kept short and narrow
rect m2 166.94 57.11 173.6 57.41
rect m2 173.3 57.11 173.6 60.82
rect m2 173.3 60.52 180.0 60.82

rect m2 166.94 54.41 173.6 54.71
rect m2 173.3 41.46 173.6 54.71
rect m2 173.3 41.46 180.0 41.76

# outputs to the right edge
rect m2 269.0 51.66 $right 53.16
rect m2 269.0 48.36 $right 49.86

# vbn and vbp in the channel between the bias and the chain
rect m2 30.06 -4.5 225.19 -3.5
foreach {x0 x1 y1} {30.06 32.06 0.5 81.875 82.875 0.5 223.69 225.19 7.66} {
    rect m3 $x0 -4.5 $x1 $y1
    via2 [expr {$x0 + 0.1}] -4.4 [expr {$x1 - 0.1}] -3.6
}
rect m3 46.465 -10.5 47.665 -3.5
via2 46.565 -4.4 47.565 -3.6

rect m2 56.335 -8.0 64.6 -7.0
rect m3 56.335 -10.5 57.535 -7.0
via2 56.435 -7.9 57.435 -7.1
rect m3 63.0 -8.0 64.6 0.5
via2 63.1 -7.9 64.5 -7.1

# range_lo to the right edge
rect m3 163.4 -2.5 164.4 0.5
via2 163.5 -2.4 164.3 -1.6
rect m2 163.4 -2.5 $right -1.5

# pd from the left edge on met2 under the vbn bus, a met3 riser onto each block's pin
set pd_bus {-6.5 -5.5}
rect m2 $left [lindex $pd_bus 0] 231.94 [lindex $pd_bus 1]
foreach {x0 x1 y0 y1} [list 0.5 1.5 [lindex $pd_bus 0] 1.0 \
    149.4 150.6 [expr {$y_bias + 69.0}] [lindex $pd_bus 1] \
    230.44 231.94 [lindex $pd_bus 0] [expr {$y_driver + 1.0}]] {
    rect m3 $x0 $y0 $x1 $y1
    via2 [expr {$x0 + 0.1}] [expr {[lindex $pd_bus 0] + 0.1}] [expr {$x1 - 0.1}] [expr {[lindex $pd_bus 1] - 0.1}]
}

# The chain's 28 mA at ff_cold leaves through a met4 strap over the vss
# rails, not along them, because each rail carries only its own block.
# met4 gives 6.8 mA/um, so 10 um keeps a factor of two.
# The gain stage's drops keep 1.34 um from its capacitor, and the driver's
# drops rise on met3 to its raised rail.
rect m4 -2.0 -6.0 293.0 4.0
foreach {x0 x1} {4 12 40 48 86 94 96 104} {
    via2 $x0 0.6 $x1 3.4
    via3 $x0 0.6 $x1 3.4
}
foreach {x0 x1} {186 194 240 248 258 266} {
    rect m3 [expr {$x0 - 0.07}] 0.53 [expr {$x1 + 0.07}] [expr {$y_driver + 3.47}]
    via3 $x0 0.6 $x1 3.4
    via2 $x0 [expr {$y_driver + 0.6}] $x1 [expr {$y_driver + 3.4}]
}

# bias vss from its bottom rail through a met3 riser at the right
rect m2 215.0 -80.0 293.0 -78.0
rect m3 285.0 -80.0 293.0 4.0
via2 285.1 -79.9 292.9 -78.1
via3 285.1 -5.9 292.9 3.9

# vdd strap over the chain, met3 drops onto each block's rail
rect m4 -2.0 96.0 $right 104.0
foreach {x0 x1 y0} {
    8 16 90.5
    40 48 90.5
    96 104 87.32
    140 148 87.32
    196.3 204.3 62.16
    250 258 62.16
} {
    rect m3 $x0 $y0 $x1 104.0
    via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.5}] [expr {$x1 - 0.1}] [expr {$y0 + 3.5}]
    via3 [expr {$x0 + 0.1}] 96.1 [expr {$x1 - 0.1}] 103.9
}

# bias vdd from its top rail through a met3 riser at the far right
rect m2 215.0 -12.0 $right -10.0
rect m3 296.0 -12.0 $right 104.0
via2 296.1 -11.9 [expr {$right - 0.1}] -10.1
via3 296.1 96.1 [expr {$right - 0.1}] 103.9

# ports
pin in_p m2 $left 37.05 [expr {$left + 1.0}] 38.55
pin in_n m2 $left 56.65 [expr {$left + 1.0}] 58.15
pin out_p m2 [expr {$right - 1.0}] 51.66 $right 53.16
pin out_n m2 [expr {$right - 1.0}] 48.36 $right 49.86
pin range_lo m2 [expr {$right - 1.0}] -2.5 $right -1.5
pin pd m2 $left [lindex $pd_bus 0] [expr {$left + 1.0}] [lindex $pd_bus 1]
pin vdd m4 -2.0 96.0 6.0 104.0
pin vss m4 -2.0 -6.0 6.0 4.0

select clear
gds write ardband_amp.gds
quit -noprompt
