.subckt limiter_buffer vdd vss in_p in_n out_p out_n vbn pd

* pre-driver pair
* W 24 keeps the input near 38 fF a side on the last cell's 380 ohm
* 0.82 mA a side at balance at tt, 34 uA/um
xpre_p pre_n in_p pre_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpre_n pre_p in_n pre_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* pre-driver tail 1.65 mA at tt, 14 times the bias diode
xpre_tail pre_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=10 ad=26.10 as=31.32 pd=182.90 ps=219.48

* pre-driver loads 260 ohm as 2 segments of 520
* The output pair's gates set the buffer's bandwidth here, near 7 GHz.
xrpre_p1 pre_top pre_p vss sky130_fd_pr__res_high_po_2p85 l=2.55
xrpre_p2 pre_top pre_p vss sky130_fd_pr__res_high_po_2p85 l=2.55
xrpre_n1 pre_top pre_n vss sky130_fd_pr__res_high_po_2p85 l=2.55
xrpre_n2 pre_top pre_n vss sky130_fd_pr__res_high_po_2p85 l=2.55

* common-mode drop 150 ohm as 2 segments of 300
* It lowers the output pair's gates to 1.36 V without costing differential gain,
* so that the output pair stays out of triode at its 1.16 V drains.
xrcm1 vdd pre_top vss sky130_fd_pr__res_high_po_5p73 l=3.22
xrcm2 vdd pre_top vss sky130_fd_pr__res_high_po_5p73 l=3.22

* output pair
* 3.75 mA a side at balance at tt, 47 uA/um, gm 27 mS
* W 80 switches its tail fully on the pre-driver's swing, where W 60 left
* ss_cold at 411 mVpp
xout_p out_n pre_p out_tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=83.0 ps=99.4
xout_n out_p pre_n out_tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=83.0 ps=99.4

* output tail 7.5 mA at tt, 67 times the bias diode
* The constant-gm core's current falls 28 % at ss_cold, so the tail is sized for
* 400 mVpp there, which leaves ff_cold at 700 mVpp.
xout_tail out_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=840 l=0.5 nf=42 ad=126 as=132 pd=861 ps=902

* load sources 2.2 mA a side at tt, 20 times the reference
* They carry most of each side's current, so RD can be 385 ohm at a 1.09 V
* output level and the port sees 44 ohm.
xload_p out_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=20 ad=17.40 as=19.14 pd=125.80 ps=138.38
xload_n out_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=20 ad=17.40 as=19.14 pd=125.80 ps=138.38

* load reference 110 uA, off with vbn
xref_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_n bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=2 ad=1.96 as=3.92 pd=14.1 ps=28.2

* RD 385 ohm as 2 segments of 770
xrout_p1 load out_p vss sky130_fd_pr__res_high_po_5p73 l=12.45
xrout_p2 load out_p vss sky130_fd_pr__res_high_po_5p73 l=12.45
xrout_n1 load out_n vss sky130_fd_pr__res_high_po_5p73 l=12.45
xrout_n2 load out_n vss sky130_fd_pr__res_high_po_5p73 l=12.45

* header over both RD, off in pd
* Without it RD charges the port's 100 nF towards vdd all through a power-down,
* 0.45 mA still 80 us in, and the output must come back on waking.
* 3.1 mA at tt, a common-mode drop near 55 mV
xheader load pd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=31.9 pd=205.8 ps=226.4

.ends limiter_buffer
