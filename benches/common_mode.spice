ardband-amp common-mode input impedance
.param vdd=1.8 range_lo=0
.include spice/ardband_amp.spice
.include benches/ports.spice

vsupply vdd 0 {vdd}
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp

* both inputs in phase, outputs loaded as in the sp bench
vemf1_p emf1_p 0 dc 0 ac 0.5
vemf1_n emf1_n 0 dc 0 ac 0.5
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf1_p emf1_n port1_p port1_n vsupply#branch

* the bias has a zero-current state, so refuse to go on from it
op
let idd_op = -i(vsupply)
if idd_op < 5e-3
  echo "error: bias is down at the operating point"
  quit 1
end

* each side apart, so that an unbalanced input shows
ac dec 50 10meg 10g
let ec = (v(emf1_p) + v(emf1_n)) / 2
let vin_p = v(port1_p)
let vin_n = v(port1_n)
wrdata common_mode.txt ec vin_p vin_n
.endc
.end
