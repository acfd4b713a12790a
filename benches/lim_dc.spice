ardband-amp limiter output offset, power and the chain's powered-down current
.param vdd=1.8 ramp=10u range_lo=0
.csparam ramp={ramp}
.csparam vdd={vdd}
.include spice/ardband_amp.spice
.include spice/limiter.spice
.include benches/ports.spice

* The chain as ardband_rx wires it, with the limiter on a supply source of its
* own so that its power reads apart from the amplifier's.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsupply_amplifier vdd_amplifier 0 pwl(0 0 {ramp} {vdd})
vrange range_lo 0 {range_lo*vdd}
xamp vdd_amplifier 0 in_p in_n amp_p amp_n range_lo power_down ardband_amp
xdut vdd 0 amp_p amp_n out_p out_n power_down limiter

* offset read 300 us after the ramp, then powered down
vpower_down power_down 0 pwl(0 0 {ramp + 310u} 0 {ramp + 310.1u} {vdd})

* inputs terminated by the source resistors, no signal
vemf1_p emf1_p 0 0
vemf1_n emf1_n 0 0
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
save i(vsupply) i(vsupply_amplifier) out_p out_n
let read = ramp + 300e-6
let read_end = read + 5e-6
let stop = ramp + 400e-6
let stop_window = stop - 10e-6

* from all nodes at zero, as the supply is
tran 1u $&stop uic

* offset at the on-chip output, ahead of the port's coupling capacitor
let output = v(out_p) - v(out_n)
meas tran offset_end avg output from=$&read to=$&read_end
let offset_mv = abs(offset_end) * 1e3
let offset_signed_mv = offset_end * 1e3
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"

* settling, the last time step after the ramp at which the offset stood over
* 5 mV, zero where it never did; the step is at most 1 us
let over = (abs(output) gt 5e-3) * (time gt ramp) * (time lt read)
let settle_us = max(vecmax(time * over) - ramp, 0) * 1e6
echo "settle_us = $&settle_us"

meas tran idd_end avg i(vsupply) from=$&read to=$&read_end
let power_mw = -idd_end * vdd * 1e3
echo "power_mw = $&power_mw"

* powered-down current over the last 10 us, the limiter's and the chain's
meas tran idd_pd avg i(vsupply) from=$&stop_window to=$&stop
meas tran idd_pd_amplifier avg i(vsupply_amplifier) from=$&stop_window to=$&stop
let pd_idd_ua = -idd_pd * 1e6
let chain_pd_idd_ua = -(idd_pd + idd_pd_amplifier) * 1e6
echo "pd_idd_ua = $&pd_idd_ua"
echo "chain_pd_idd_ua = $&chain_pd_idd_ua"

* the bias must have been up when the offset was read
if -idd_end < 5e-3
  echo "error: limiter current is under 5 mA at the offset reading"
  quit 1
end
.endc
.end
