ardband-amp supply power after settling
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
save vdd i(vsupply)
tran 1u 420u

* read 300 us after the ramp, past the 60 us coupling network
meas tran idd_avg avg i(vsupply) from=400u to=420u
let power_mw = -idd_avg * vdd[length(vdd) - 1] * 1e3
echo "power_mw = $&power_mw"
.endc
.end
