ardband-amp limiter gain from its input pins, loop closed
.param vdd=1.8
.include spice/limiter.spice
.include benches/ports.spice

vsupply vdd 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n pd limiter

* The limiter's input pins have no DC path of their own behind the port's 100 nF,
* which left the operating point singular at ff, 1.7 V, -20 C. Its fallback ended
* in a state still settling, read as -28 dB.
rdc_p port1_p in_p 1g
rdc_n port1_n in_n 1g

* balanced emf at each port, one driven at a time
vemf1_p emf1_p 0 dc 0 ac 0.5
vemf1_n emf1_n 0 dc 0 ac 0.5 180
vemf2_p emf2_p 0 dc 0 ac 0
vemf2_n emf2_n 0 dc 0 ac 0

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
let output_level = (v(out_p) + v(out_n)) / 2
let output_offset = abs(v(out_p) - v(out_n))
if output_level < 0.8 or output_offset > 0.05
  echo "error: the operating point is not the working state (outputs at $&output_level V, $&output_offset V apart)"
  quit 1
end

* from 10 kHz, so that the offset loop's and the coupling's corner lie inside
ac dec 50 10k 20g
let ed = v(emf1_p) - v(emf1_n)
let vin = v(in_p) - v(in_n)
let vout = v(port2_p) - v(port2_n)
wrdata sp_forward.txt ed vin vout

alter @vemf1_p[acmag] = 0
alter @vemf1_n[acmag] = 0
alter @vemf2_p[acmag] = 0.5
alter @vemf2_n[acmag] = 0.5
alter @vemf2_n[acphase] = 180
ac dec 50 10k 20g
let ed = v(emf2_p) - v(emf2_n)
let vin = v(port1_p) - v(port1_n)
let vout = v(port2_p) - v(port2_n)
wrdata sp_reverse.txt ed vin vout

* source and load resistors are noiseless, so this is the limiter alone
noise v(port2_p, port2_n) vemf1_p dec 50 100meg 1g
setplot previous
wrdata sp_noise.txt onoise_spectrum
.endc
.end
