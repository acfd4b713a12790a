.subckt bias_gm vdd vss vbn vbp pd

* beta multiplier, K = 4
* every core device is large, because its threshold mismatch sets every gm of the amplifier
xcore_n1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 50 uA, moderate inversion like the pairs so that gain holds over temperature
xcore_nk gate_p gate_n source_k vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ K = 4, fingers of xcore_n1
xrb source_k vss vss sky130_fd_pr__res_high_po w=2.85 l=10.5 $ 1.43 kohm, 72 mV at 50 uA
xcore_p1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ mirror error sets most of the spread, so 360 um2
xcore_pk gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* The pfet mirror needs about 1.25 V of vsg at 1.7 V and -20 C, which leaves xcore_nk about 0.3 V of drain-source voltage above its 0.07 V source.

* start-up, decided by the core's own state
xstart1 inject start gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects into gate_n while start is high
xstart2 sense gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=3 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ half the core current
xstart3 sense vbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA with vbp near vdd, under 0.2 uA with vbp at 0.5 to 0.7 V
xstart4 start sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart5 start sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart6 inject pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ injector switch, off in pd

* sense compares xstart2's copy of the core current with xstart3, whose gate is vbp. With the core dead, xfeed_p is off and vbp sits near vdd, so xstart3 pulls sense low, start goes high and xstart1 injects. Once the core runs, xstart2 could carry 25 uA while xstart3 has fallen with vbp to under 0.2 uA, so sense rises, start falls and xstart1 is off. No node holds the decision, so a supply dip of any depth or length ends as a power-up does.

* power-down
* The clamps hold both core gates, so the core rests in its zero-current state, and vbp at vdd
* arms the start-up through xstart3. xstart6 keeps the armed injector out of the clamped gate_n.
xpd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp_gate_n gate_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_gate_p gate_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 pF of tail and sink gates in 20 ns
xclamp_vbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn diode
xfeed_n vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=3 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 $ 4 x xcore_pk
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 200 uA at 5 uA/um, 20 um2 so that it matches the tails to 1.5 %

* vbp diode
xfeed_p vbp gate_n vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 2 x xcore_n1
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA at 10 uA/um

* decoupling, 1.8 pF a plate
xdecap_n1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_n2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_p1 vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap_p2 vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
