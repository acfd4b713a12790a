ardband-amp wake from power-down
.param vdd=1.8 range_lo=0 ramp=100u sleep=400u hold=300u toggle=0 tick=4n settle=300u
.csparam sleep={sleep}
.csparam hold={hold}
.csparam settle={settle}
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
* half a side. The tone comes in two bursts so that the steps stay long
* elsewhere, 3.8 us around the wake and 1 us settle later, where it gives
* the final amplitude. A source of opposite sign, a whole number of periods
* later, ends the first burst.
vburst1_p emf1_p tone1_p dc 0 sin(0 {sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold - 0.2u})
vend1_p tone1_p tone2_p dc 0 sin(0 {-sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold + 3.6u})
vburst2_p tone2_p 0 dc 0 sin(0 {sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold + settle - 0.2u})
vburst1_n emf1_n tone1_n dc 0 sin(0 {-sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold - 0.2u})
vend1_n tone1_n tone2_n dc 0 sin(0 {sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold + 3.6u})
vburst2_n tone2_n 0 dc 0 sin(0 {-sqrt(8 * 100 * 1e-7) / 2} 100meg {sleep + hold + settle - 0.2u})
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

* forced steps over each burst, a pulse of a given count each
vtick1 tick1 0 pulse(0 1 {sleep + hold - 0.2u} {0.45 * tick} {0.45 * tick} {0.1 * tick} {tick} {3.8u / tick})
rtick1 tick1 0 1k
vtick2 tick2 0 pulse(0 1 {sleep + hold + settle - 0.2u} {0.45 * tick} {0.45 * tick} {0.1 * tick} {tick} {1u / tick})
rtick2 tick2 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) port2_p port2_n in_p out_p

let wake = sleep + hold
let amplitude = sqrt(8 * 100 * 1e-7) / 2
let start = wake - 0.1e-6
let stop = wake + settle + 0.8e-6
tran 1u $&stop

* powered down, the last 10 us
let asleep_from = wake - 10e-6
meas tran idd_asleep avg i(vsupply) from=$&asleep_from to=$&wake
let pd_idd_ua = -idd_asleep * 1e6
echo "pd_idd_ua = $&pd_idd_ua"

* pin levels, floating on the coupling capacitors
meas tran input_asleep_v avg v(in_p) from=$&asleep_from to=$&wake
meas tran output_asleep_v avg v(out_p) from=$&asleep_from to=$&wake

* settled, over the second burst
let settled = wake + settle + 0.1e-6
let settled_end = settled + 0.5e-6
meas tran idd_woken avg i(vsupply) from=$&settled to=$&settled_end
let idd_ma = -idd_woken * 1e3
echo "idd_ma = $&idd_ma"

* powered down, the peak of the output under the tone
let vout = v(port2_p) - v(port2_n)
let asleep_window = (time gt start) * (time lt wake)
let asleep_peak = vecmax(abs(vout) * asleep_window) + 1e-15

* Amplitude of each period, from its in-phase and quadrature parts, 360
* periods from the wake on and 50 from settle + 0.1 us on. The edges are
* found on the time axis itself, because meas windows given through $& keep
* six digits, too few 10 ms into a run.
let in_phase = integ(vout * sin(2 * pi * 1e8 * time))
let quadrature = integ(vout * cos(2 * pi * 1e8 * time))
let since = time - wake
let points = length(time)
let early = 360
let late = 50
let edges = early + late + 2
let edge_time = vector(edges)
let index = 0
while index le early
  let edge_time[index] = index * 1e-8 + 1e-10
  let index = index + 1
end
while index lt edges
  let edge_time[index] = settle + 0.1e-6 + (index - early - 1) * 1e-8 + 1e-10
  let index = index + 1
end
let at_i = vector(edges)
let at_q = vector(edges)
let edge = 0
let point = 1
while edge lt edges
  let moment = edge_time[edge]
  while since[point] lt moment and point lt points - 1
    let point = point + 1
  end
  if since[point] lt moment or since[point - 1] gt moment
    echo "error: period edge $&edge is outside the run"
    quit 1
  end
  let share = (moment - since[point - 1]) / (since[point] - since[point - 1])
  let at_i[edge] = in_phase[point - 1] + share * (in_phase[point] - in_phase[point - 1])
  let at_q[edge] = quadrature[point - 1] + share * (quadrature[point] - quadrature[point - 1])
  let edge = edge + 1
end
let envelope = vector(early)
let index = 0
while index lt early
  let part_i = at_i[index + 1] - at_i[index]
  let part_q = at_q[index + 1] - at_q[index]
  let envelope[index] = 2e8 * sqrt(part_i^2 + part_q^2)
  let index = index + 1
end
let reference = vector(late)
let index = 0
while index lt late
  let part_i = at_i[early + 2 + index] - at_i[early + 1 + index]
  let part_q = at_q[early + 2 + index] - at_q[early + 1 + index]
  let reference[index] = 2e8 * sqrt(part_i^2 + part_q^2)
  let index = index + 1
end

* final amplitude, settle after the wake, whose periods must agree to 0.2 dB
let final = mean(reference)
let spread = 20 * log10(vecmax(reference) / vecmin(reference))
let gain_db = 20 * log10(final / (2 * amplitude))
let isolation_db = 20 * log10(final / asleep_peak)
echo "gain_db = $&gain_db"
echo "isolation_db = $&isolation_db"

* the envelope in dB from its final amplitude, against us after pd falls
let envelope_db = 20 * log10(envelope / final)
let after_us = (vector(early) + 1) * 1e-2
set run = $curplot
setplot new
let after_us = {$run}.after_us
let envelope_db = {$run}.envelope_db
setscale after_us
wrdata wake_envelope.txt envelope_db
setplot $run

* The last period outside 1 dB of the final amplitude ends the wake. One in
* the last 0.5 us of the first burst means no wake within it, and none is
* read unless the final amplitude has settled and the amplifier has gain.
let last = -1
let index = 0
while index lt early
  if abs(envelope_db[index]) gt 1
    let last = index
  end
  let index = index + 1
end
if spread lt 0.2 and gain_db gt -6 and last lt early - 50
  let wake_us = (last + 1) * 1e-2
  echo "wake_us = $&wake_us"
else
  echo "no wake: spread $&spread dB, gain $&gain_db dB, last period outside $&last"
end
.endc
.end
