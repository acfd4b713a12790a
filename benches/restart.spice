ardband-amp restart after a supply dip
.param vdd=1.8 range_lo=0 ramp=100u dip=0 off=20u ret=1u
.csparam ramp={ramp}
.csparam off={off}
.csparam ret={ret}
.include spice/ardband_amp.spice
.include benches/ports.spice

* gear keeps the pA start-up currents from ringing
.option method=gear

* normal start, 300 us settled, a 1 us fall to the dip level, the dip, the return
vsupply vdd 0 pwl(0 0 {ramp} {vdd} {ramp + 300u} {vdd} {ramp + 301u} {dip} {ramp + 301u + off} {dip}
+ {ramp + 301u + off + ret} {vdd})
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp
vemf1_p emf1_p 0 0
vemf1_n emf1_n 0 0
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
save i(vsupply) xdut.xbias.start

* before the dip, so that a dead start reads as a start-up failure and not as a restart one
let before = ramp + 295e-6
let dip_at = ramp + 300e-6
let back = ramp + 301e-6 + off + ret
let read = back + 150e-6
let stop = read + 5e-6
tran 1u $&stop

meas tran idd_before avg i(vsupply) from=$&before to=$&dip_at
let idd_before_ma = -idd_before * 1e3
echo "idd_before_ma = $&idd_before_ma"

* read 150 us after the supply is back
meas tran idd_end avg i(vsupply) from=$&read to=$&stop
let idd_ma = -idd_end * 1e3
echo "idd_ma = $&idd_ma"

* the start-up injector is off again once the bias is back
meas tran start_end avg v(xdut.xbias.start) from=$&read to=$&stop
let start_mv = start_end * 1e3
echo "start_mv = $&start_mv"
.endc
.end
