ardband-amp output offset after settling
.param vdd=1.8 range_lo=0
.include spice/ardband_amp.spice
.include benches/ports.spice

* supply from zero, coupling capacitors empty
vsupply vdd 0 pwl(0 0 100u {vdd})
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp
vemf1_p emf1_p 0 0
vemf1_n emf1_n 0 0
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
save out_p out_n xdut.xinput.tail xdut.d1_p xdut.xgain.tail_p xdut.d2_p xdut.xdriver.source_p
tran 1u 420u

* offset at the pins, read 300 us after the ramp
let vout_d = v(out_p) - v(out_n)
meas tran vos avg vout_d from=400u to=420u
let vos_mv = vos * 1e3
echo "vos_mv = $&vos_mv"

* headroom, each level at the end of the run
let input_tail_v = v(xdut.xinput.tail)[length(v(out_p)) - 1]
let d1_v = v(xdut.d1_p)[length(v(out_p)) - 1]
let gain_tail_v = v(xdut.xgain.tail_p)[length(v(out_p)) - 1]
let d2_v = v(xdut.d2_p)[length(v(out_p)) - 1]
let sink_v = v(xdut.xdriver.source_p)[length(v(out_p)) - 1]
echo "input_tail_v = $&input_tail_v"
echo "d1_v = $&d1_v"
echo "gain_tail_v = $&gain_tail_v"
echo "d2_v = $&d2_v"
echo "sink_v = $&sink_v"
.endc
.end
