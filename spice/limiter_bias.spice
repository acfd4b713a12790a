.subckt limiter_bias vdd vss vbn pd

* beta multiplier, K = 4
* xcore_n1 runs at the cells' density on the pairs' 5 um finger. The model's
* threshold moves about 40 mV between 3 um and 5 um fingers, which broke the
* tracking of gm with temperature until the fingers matched.
xcore_n1 drain_1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 125 uA at 25 uA/um
xcore_nk drain_k gate_n source_k vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ K = 4, fingers of xcore_n1
xrs source_k vss vss sky130_fd_pr__res_high_po_2p85 l=5.65 $ 790 ohm, the cells' load unit, sets gain 2.4
xcore_p1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ lvt, 0.85 V at ss_cold
xcore_pk gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* self-cascode of both core devices
* Without it xcore_nk's drain follows vdd through the pmos diode and its
* drain-induced barrier lowering moved the current 13 % from 1.7 to 1.9 V.
xcasc_1 gate_n gate_n drain_1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ both drains near 0.3 V
xcasc_k gate_p gate_n drain_k vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* start-up
* sense compares a quarter copy of the core current with xsense_sink, whose gate is
* gate_p. A dead core leaves gate_p near vdd, the sink wins, start goes high and
* xinject lifts gate_n. A running core pulls gate_p to about 1.1 V, the copy wins
* and the sink carries 1 to 3 uA. No node holds the decision.
xsense_copy sense gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ a quarter of the core
xsense_sink sense gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 8, the ss model fails its operating point at l 20
xnor_p1 nor_mid sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ start = not (sense or pd)
xnor_p2 start pd nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_n1 start sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_n2 start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinject vdd start gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xpd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp_gate_n gate_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_gate_p gate_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 pF in 25 ns

* vbn diode
xfeed vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 1 to 1 with the core
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 10 uA/um, a w 150 tail is 12 times

* decoupling, 7.2 pF against the tails' 5.4 pF of gate
xdecap1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
