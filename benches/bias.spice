ardband-amp bias currents, the core and the vbn mirror into one input-stage tail
.param vdd=1.8
.include spice/bias_gm.spice

vsupply vdd 0 pwl(0 0 100u {vdd})
xbias vdd 0 vbn vbp pd bias_gm
vpd pd 0 0

* a copy of the input stage's tail at its resting drain level
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1280 l=0.5 nf=64 ad=185.6 as=191.4 pd=1299 ps=1339
vtail drain tail 0
vdrain drain 0 0.47

.control
set num_threads=1

* device currents need the schematic's names, so run this bench with --schematic
save i(vtail) @m.xbias.xdiode_n.msky130_fd_pr__nfet_01v8[id] @m.xbias.xcore_n1.msky130_fd_pr__nfet_01v8[id]
tran 1u 400u
meas tran core avg @m.xbias.xcore_n1.msky130_fd_pr__nfet_01v8[id] from=380u to=400u
meas tran diode avg @m.xbias.xdiode_n.msky130_fd_pr__nfet_01v8[id] from=380u to=400u
meas tran tail avg i(vtail) from=380u to=400u
let core_ua = core * 1e6
let diode_ua = diode * 1e6
let tail_ma = tail * 1e3
echo "core_ua = $&core_ua"
echo "diode_ua = $&diode_ua"
echo "tail_ma = $&tail_ma"
.endc
.end
