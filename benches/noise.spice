ardband-amp output noise and gain from 10 kHz to 1 GHz
.param vdd=1.8 range_lo=0
.csparam supply={vdd}
.include spice/ardband_amp.spice
.include benches/ports.spice

vsupply vdd 0 {vdd}
vrange range_lo 0 {range_lo*vdd}
xdut vdd 0 in_p in_n out_p out_n range_lo pd ardband_amp

vemf1_p emf1_p 0 dc 0 ac 0.5
vemf1_n emf1_n 0 dc 0 ac 0.5 180
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply_current = -i(vsupply)
if supply_current < 5e-3
  echo "error: bias is down at the operating point"
  quit 1
end
let input_common = v(in_p)
let output_common = v(out_p)
echo "supply_current = $&supply_current"
echo "input_common = $&input_common"
echo "output_common = $&output_common"

ac dec 10 10k 1g
let vin = v(in_p) - v(in_n)
let vout = v(port2_p) - v(port2_n)
wrdata noise_gain.txt vin vout

* source and load resistors are noiseless, so this is the amplifier alone
noise v(port2_p, port2_n) vemf1_p dec 10 10k 1g
setplot previous
wrdata noise_output.txt onoise_spectrum

* powered down, where the clamps leave a single operating point
alter vpd dc = $&supply
op
let standby_current = -i(vsupply)
echo "standby_current = $&standby_current"
.endc
.end
