ardband-amp limiter swing at the port, 20 mVpp at 100 MHz at its input pins
.param vdd=1.8 level=0.04
.include spice/limiter.spice
.include benches/ports.spice

vsupply vdd 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n pd limiter

* The limiter's input pins have no DC path of their own behind the port's 100 nF,
* which left the operating point singular at ff, 1.7 V, -20 C. Its fallback ended
* in a state still settling, read as -28 dB.
rdc_p port1_p in_p 1g
rdc_n port1_n in_n 1g

* 40 mVpp of emf gives 20 mVpp at the terminated pins
vemf1_p emf1_p 0 dc 0 sin(0 {level/4} 100meg)
vemf1_n emf1_n 0 dc 0 sin(0 {-level/4} 100meg)
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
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

* from the operating point, so the coupling capacitors start charged
save port2_p port2_n in_p in_n
tran 10p 1.2u 0.8u
let output = v(port2_p) - v(port2_n)
let input = v(in_p) - v(in_n)
meas tran out_max max output from=1u to=1.2u
meas tran out_min min output from=1u to=1.2u
meas tran in_max max input from=1u to=1.2u
meas tran in_min min input from=1u to=1.2u
let swing_mvpp = (out_max - out_min) * 1e3
let input_mvpp = (in_max - in_min) * 1e3
echo "swing_mvpp = $&swing_mvpp"
echo "input_mvpp = $&input_mvpp"
.endc
.end
