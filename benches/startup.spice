ardband-amp bias start-up on a supply ramp
.param vdd=1.8 range_lo=0 ramp=100u injector=0
.csparam ramp={ramp}
.csparam injector={injector}
.include spice/ardband_amp.spice
.include benches/ports.spice

* gear keeps the pA start-up currents from ringing
.option method=gear

* ramp from zero, read 300 us after it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp
vemf1_p emf1_p 0 0
vemf1_n emf1_n 0 0
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
save i(vsupply) xdut.xbias.start xdut.vbp

* The start-up branch's own currents need the schematic's device names, so
* they are read only when injector=1 is given with --schematic.
if injector > 0
  save @m.xdut.xbias.xstart1.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xbias.xstart2.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xbias.xstart4.msky130_fd_pr__pfet_01v8[id]
end
let stop = ramp + 305e-6
let read = ramp + 300e-6
tran 1u $&stop

meas tran idd_end avg i(vsupply) from=$&read to=$&stop
let idd_ma = -idd_end * 1e3
echo "idd_ma = $&idd_ma"

* the start-up injector must be off once the bias is up
meas tran start_end avg v(xdut.xbias.start) from=$&read to=$&stop
let start_mv = start_end * 1e3
echo "start_mv = $&start_mv"

* the gate of the start-up's hold device
meas tran vbp_end avg v(xdut.vbp) from=$&read to=$&stop
echo "vbp_v = $&vbp_end"

if injector > 0
  meas tran injector_end avg @m.xdut.xbias.xstart1.msky130_fd_pr__nfet_01v8[id] from=$&read to=$&stop
  let injector_na = injector_end * 1e9
  echo "injector_na = $&injector_na"

  * everything the start-up branch draws from vdd once the core runs
  meas tran sense_end avg @m.xdut.xbias.xstart2.msky130_fd_pr__pfet_01v8[id] from=$&read to=$&stop
  meas tran inverter_end avg @m.xdut.xbias.xstart4.msky130_fd_pr__pfet_01v8[id] from=$&read to=$&stop
  let startup_ua = (abs(injector_end) + abs(sense_end) + abs(inverter_end)) * 1e6
  echo "startup_ua = $&startup_ua"
end
.endc
.end
