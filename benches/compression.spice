ardband-amp 100 MHz gain compression
.param vdd=1.8 range_lo=0
.param level_first=-40 level_last=0 level_step=2
.csparam level_first={level_first}
.csparam level_last={level_last}
.csparam level_step={level_step}
.include spice/ardband_amp.spice
.include benches/ports.spice

vsupply vdd 0 {vdd}
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp

* balanced 100 MHz emf, amplitude set by the sweep
vemf1_p emf1_p 0 dc 0 sin(0 0 100meg)
vemf1_n emf1_n 0 dc 0 sin(0 0 100meg)
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf1_p emf1_n port2_p port2_n vsupply#branch

* the bias has a zero-current state, so refuse to go on from it
op
let idd_op = -i(vsupply)
if idd_op < 5e-3
  echo "error: bias is down at the operating point"
  quit 1
end

* a step of zero would never end
if level_step <= 0
  echo "error: level_step must be positive"
  quit 1
end

* loop counters live in const, which every plot sees
setplot const
let step = 0
let level = level_first

* available power in dBm, Ed = sqrt(8 * 100 ohm * P) peak, half of it a side
* Each tran starts from its operating point, so the 100 nF couplings are
* charged, and 10 ns settles the on-chip network. The extracted amplifier
* costs about 10 ms a time point, so the step is 200 ps (50 a period) and
* the window two periods. Against 10 ps steps and four periods the 1 dB point
* moves by 0.01 dB.
while level <= level_last + level_step / 2
  let amplitude = sqrt(8 * 100 * 1e-3 * 10 ^ (level / 10)) / 2
  let opposite = -amplitude
  alter @vemf1_p[sin] = [ 0 $&amplitude 100meg ]
  alter @vemf1_n[sin] = [ 0 $&opposite 100meg ]
  tran 200p 30n 10n 200p
  linearize emf1_p emf1_n port2_p port2_n
  let ed = v(emf1_p) - v(emf1_n)
  let vout = v(port2_p) - v(port2_n)
  set file = compression_$&step
  wrdata $file ed vout
  destroy all
  setplot const
  let step = step + 1
  let level = level + level_step
end
.endc
.end
