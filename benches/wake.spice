ardband-amp wake from power-down
.param vdd=1.8 range_lo=0 ramp=100u sleep=400u hold=300u toggle=0 tick=1n
.csparam sleep={sleep}
.csparam hold={hold}
.include spice/ardband_amp.spice
.include benches/ports.spice

* gear keeps the pA start-up currents from ringing
.option method=gear

* pd high at sleep, 300 us after the ramp, and low again hold later
* sleep=1n holds pd high through the supply ramp
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsleep sleep 0 pwl(0 0 {sleep} 0 {sleep + 1n} 1 {sleep + hold} 1 {sleep + hold + 1n} 0)
rsleep sleep 0 1meg
bpd power_down 0 v = v(vdd) * v(sleep)

* toggle=1 flips the range halfway through the power-down, so the wake is in the other range
vrange range_lo 0 pwl(0 {range_lo*vdd} {sleep + hold/2} {range_lo*vdd}
+ {sleep + hold/2 + 1n} {(toggle ? 1 - range_lo : range_lo)*vdd})
xdut vdd 0 in_p in_n out_p out_n range_lo power_down ardband_amp

* 100 MHz at -40 dBm of available power, Ed = sqrt(8 * 100 ohm * P) peak,
* half a side, on from 0.2 us before the wake so that the steps stay long elsewhere
vemf1_p emf1_p 0 dc 0 sin(0 {sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold - 0.2u})
vemf1_n emf1_n 0 dc 0 sin(0 {-sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold - 0.2u})
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

* a breakpoint every {tick} over the tone, which forces the steps
vtick tick 0 pwl(0 0 {tick} 1 {2 * tick} 0) r=0 td={sleep + hold - 0.2u}
rtick tick 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) port2_p port2_n in_p out_p

let wake = sleep + hold
let amplitude = sqrt(8 * 100 * 1e-7) / 2
let start = wake - 0.1e-6
let stop = wake + 3.6e-6
tran 1u $&stop

* powered down, the last 10 us
let asleep_from = wake - 10e-6
meas tran idd_asleep avg i(vsupply) from=$&asleep_from to=$&wake
let pd_idd_ua = -idd_asleep * 1e6
echo "pd_idd_ua = $&pd_idd_ua"

* pin levels, floating on the coupling capacitors
meas tran input_asleep_v avg v(in_p) from=$&asleep_from to=$&wake
meas tran output_asleep_v avg v(out_p) from=$&asleep_from to=$&wake

* woken, the last 0.5 us
let settled = stop - 0.5e-6
meas tran idd_woken avg i(vsupply) from=$&settled to=$&stop
let idd_ma = -idd_woken * 1e3
echo "idd_ma = $&idd_ma"

* powered down, the peak of the output under the tone
let vout = v(port2_p) - v(port2_n)
let asleep_window = (time gt start) * (time lt wake)
let asleep_peak = vecmax(abs(vout) * asleep_window) + 1e-15

* amplitude of each period after the wake, from its in-phase and quadrature
* parts. The edges are found on the time axis itself, because meas windows
* given through $& keep six digits, too few 10 ms into a run.
let in_phase = integ(vout * sin(2 * pi * 1e8 * time))
let quadrature = integ(vout * cos(2 * pi * 1e8 * time))
let since = time - wake
let points = length(time)
let periods = 300
let at_i = vector(periods + 1)
let at_q = vector(periods + 1)
let edge = 0
let point = 1
while edge le periods
  let edge_time = edge * 1e-8 + 1e-10
  while since[point] lt edge_time and point lt points - 1
    let point = point + 1
  end
  if since[point] lt edge_time or since[point - 1] gt edge_time
    echo "error: period edge $&edge is outside the run"
    quit 1
  end
  let share = (edge_time - since[point - 1]) / (since[point] - since[point - 1])
  let at_i[edge] = in_phase[point - 1] + share * (in_phase[point] - in_phase[point - 1])
  let at_q[edge] = quadrature[point - 1] + share * (quadrature[point] - quadrature[point - 1])
  let edge = edge + 1
end
let envelope = vector(periods)
let index = 0
while index < periods
  let part_i = at_i[index + 1] - at_i[index]
  let part_q = at_q[index + 1] - at_q[index]
  let envelope[index] = 2e8 * sqrt(part_i^2 + part_q^2)
  let index = index + 1
end

* final amplitude from the last 50 periods, which must agree to 0.2 dB
let final = mean(envelope[250,299])
let spread = 20 * log10(vecmax(envelope[250,299]) / vecmin(envelope[250,299]))
let gain_db = 20 * log10(final / (2 * amplitude))
let isolation_db = 20 * log10(final / asleep_peak)
echo "gain_db = $&gain_db"
echo "isolation_db = $&isolation_db"

* The last period outside 1 dB ends the wake. None is read unless the
* amplitude has settled and the amplifier has gain, since one that never
* wakes is as steady.
let last = -1
let index = 0
while index < 250
  if abs(20 * log10(envelope[index] / final)) > 1
    let last = index
  end
  let index = index + 1
end
* the envelope in dB from its final amplitude, against us after pd falls
let envelope_db = 20 * log10(envelope / final)
let after_us = (vector(periods) + 1) * 1e-2
set run = $curplot
setplot new
let after_us = {$run}.after_us
let envelope_db = {$run}.envelope_db
setscale after_us
wrdata wake_envelope.txt envelope_db
setplot $run

if spread < 0.2 and gain_db > -6
  let wake_us = (last + 1) * 1e-2
  echo "wake_us = $&wake_us"
else
  echo "no wake: spread $&spread dB, gain $&gain_db dB"
end
.endc
.end
