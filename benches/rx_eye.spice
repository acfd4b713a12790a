ardband-amp receive chain 2.5 Gb/s PRBS7 eye at the port
.param vdd=1.8 range_lo=0 tdata=400u emf=0.005
.include spice/ardband_rx.spice
.include spice/ardband_amp.spice
.include spice/limiter.spice
.include benches/ports.spice
.include benches/prbs7_source.spice

* supply from zero, data 300 us after the ramp
vsupply vdd 0 pwl(0 0 100u {vdd})
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_rx

* 5 mVpp differential emf by default, 40 ps edges
xdata emf1_p emf1_n prbs7_source tdata={tdata} swing={emf}

* forced 20 ps steps over the data
* ngspice's own steps smear the limited edges. At tt the opening read 0.81 UI
* with them, 0.89 UI with steps of 40 or 20 ps and 0.91 UI with 10 ps, one phase more.
vtick tick 0 pulse(0 1 {tdata + 50n} 20p 20p 20p 80p)
rtick tick 0 1k
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fifteen digits for the time column, as in the amplifier's eye bench
set numdgt=15
save port2_p port2_n

* three patterns, the first one flushes the coupling networks' start
tran 10u 400.1524u 400u 1u
let vout = v(port2_p) - v(port2_n)
wrdata eye.txt vout
.endc
.end
