ardband-amp supply and common-mode rejection
.param vdd=1.8 range_lo=0
.include spice/ardband_amp.spice
.include benches/ports.spice

vsupply vdd 0 dc {vdd} ac 0
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp

* inputs terminated as in the sp bench, one source driven at a time
vemf1_p emf1_p 0 dc 0 ac 0.5
vemf1_n emf1_n 0 dc 0 ac 0.5 180
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the bias has a zero-current state, so refuse to go on from it
op
let idd_op = -i(vsupply)
if idd_op < 5e-3
  echo "error: bias is down at the operating point"
  quit 1
end

* differential gain, 1 V of differential emf
ac dec 20 10meg 2g
let differential = v(port2_p) - v(port2_n)

* 1 V on the supply
alter @vemf1_p[acmag] = 0
alter @vemf1_n[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 10meg 2g
let supply = v(port2_p) - v(port2_n)

* 1 V of common-mode emf on both inputs
alter @vsupply[acmag] = 0
alter @vemf1_p[acmag] = 1
alter @vemf1_n[acmag] = 1
alter @vemf1_n[acphase] = 0
ac dec 20 10meg 2g
let common = v(port2_p) - v(port2_n)

* rejection as the differential gain over each path's gain to the differential output
let psrr_db = db(ac1.differential) - db(ac2.supply)
let cmrr_db = db(ac1.differential) - db(common)
let supply_db = db(ac2.supply)
let common_db = db(common)
wrdata rejection.txt psrr_db cmrr_db supply_db common_db
meas ac psrr_min_db min psrr_db from=10meg to=2g
meas ac cmrr_min_db min cmrr_db from=10meg to=2g
meas ac supply_max_db max supply_db from=10meg to=2g
meas ac common_max_db max common_db from=10meg to=2g

* pd pin's load on the gate that drives it, powered up
alter @vemf1_p[acmag] = 0
alter @vemf1_n[acmag] = 0
alter @vpd[acmag] = 1
ac lin 1 10meg 10meg
let pd_pin_pf = imag(-i(vpd)) / (2 * pi * 1e7) * 1e12
print pd_pin_pf
.endc
.end
