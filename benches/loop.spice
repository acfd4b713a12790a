ardband-amp input shunt-feedback loop gain, Tian probes between Rf and the gates
.param vdd=1.8 range_lo=0
.include benches/ports.spice

vsupply vdd 0 {vdd}
vrange range_lo 0 {range_lo*vdd}

* the top's leaves, with the feedback returned through the probes
xbias vdd 0 vbn vbp pd bias_gm
xinput vdd 0 gate_p gate_n return_p return_n d1_p d1_n vbn vbp pd input_stage
xgain vdd 0 d1_p d1_n d2_p d2_n vbn range_lo gain_stage
xdriver vdd 0 d2_p d2_n out_p out_n vbn pd output_driver

* probes, odd mode, plus terminal on the gate side
vprobe_p gate_p return_p dc 0 ac 0
vprobe_n gate_n return_n dc 0 ac 0
iprobe_p 0 gate_p dc 0 ac 0
iprobe_n 0 gate_n dc 0 ac 0

* port 1 open, or 50 ohm a side when switched in
rswitch_p gate_p in_p 1e12
rswitch_n gate_n in_n 1e12
vemf1_p emf1_p 0 0
vemf1_n emf1_n 0 0
vemf2_p emf2_p 0 0
vemf2_n emf2_n 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach case open 50
  op
  let idd_op = -i(vsupply)
  if idd_op < 5e-3
    echo "error: bias is down at the operating point"
    quit 1
  end

  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = 1
  alter @vprobe_n[acphase] = 180
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  ac dec 50 1meg 20g
  let vx_v = (v(gate_p) - v(gate_n)) / 2
  let ip_v = (i(vprobe_p) - i(vprobe_n)) / 2
  set voltage_run = $curplot

  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  alter @iprobe_n[acphase] = 180
  ac dec 50 1meg 20g
  let vx_i = (v(gate_p) - v(gate_n)) / 2
  let ip_i = (i(vprobe_p) - i(vprobe_n)) / 2
  let vx_v = {$voltage_run}.vx_v
  let ip_v = {$voltage_run}.ip_v
  wrdata loop_{$case}.txt vx_v ip_v vx_i ip_i

  * the next case has the 50 ohm source
  alter rswitch_p = 1e-3
  alter rswitch_n = 1e-3
end
.endc
.end
