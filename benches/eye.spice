ardband-amp 2.5 Gb/s PRBS7 eye at the load
.param vdd=1.8 range_lo=0 tdata=400u emf=0.04
.include spice/ardband_amp.spice
.include benches/ports.spice
.include benches/prbs7_source.spice

* supply from zero, data 300 us after the ramp
vsupply vdd 0 pwl(0 0 100u {vdd})
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp

* 40 mVpp differential emf by default, 40 ps edges
xdata emf1_p emf1_n prbs7_source tdata={tdata} swing={emf}
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Nine digits resolve 1 ps at 400 us, and the model takes finer steps
* than that on its edges, so the time column gets fifteen.
set numdgt=15
save port2_p port2_n

* three patterns, the first one flushes the coupling network's start
* A 1 us step limit on the ramp is given explicitly, because the default
* limit, a fiftieth of the saved window, holds the 400 us ramp to 3 ns steps.
tran 10u 400.1524u 400u 1u
let vout = v(port2_p) - v(port2_n)
wrdata eye.txt vout
.endc
.end
