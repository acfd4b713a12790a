.subckt limiter_buffer vdd vss in_p in_n out_p out_n vbn pd

* pre-driver pair
* W 24 keeps the input near 38 fF a side on the last cell's 370 ohm
* 0.9 mA a side at balance, 37 uA/um
xpre_p pre_n in_p pre_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpre_n pre_p in_n pre_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* pre-driver tail 1.8 mA, 18 times the bias diode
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
* 3.1 mA a side at balance, 52 uA/um, gm about 20 mS
* switches its tail fully on the pre-driver's 0.9 Vpp differential
xout_p out_n pre_p out_tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.70 as=10.44 pd=62.90 ps=75.48
xout_n out_p pre_n out_tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.70 as=10.44 pd=62.90 ps=75.48

* output tail 6.2 mA, 62 times the bias diode
xout_tail out_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=620 l=0.5 nf=32 ad=89.90 as=95.52 pd=629.28 ps=668.61

* load sources 1.75 mA a side, 20 times the reference
* They carry most of each side's current, so RD can be 500 ohm at a 1.16 V
* output level and the port sees 45 ohm in place of 40 from an RD of 200.
xload_p out_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=20 ad=17.40 as=19.14 pd=125.80 ps=138.38
xload_n out_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=20 ad=17.40 as=19.14 pd=125.80 ps=138.38

* load reference 100 uA, off with vbn
xref_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_n bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.90 pd=10.58 ps=21.16

* RD 500 ohm as 2 segments of 1 kohm
xrout_p1 load out_p vss sky130_fd_pr__res_high_po_5p73 l=15.56
xrout_p2 load out_p vss sky130_fd_pr__res_high_po_5p73 l=15.56
xrout_n1 load out_n vss sky130_fd_pr__res_high_po_5p73 l=15.56
xrout_n2 load out_n vss sky130_fd_pr__res_high_po_5p73 l=15.56

* header over both RD, off in pd
* Without it RD charges the port's 100 nF towards vdd through 500 ohm all through
* a power-down, 0.45 mA still 80 us in, and the output must come back on waking.
* 2.7 mA through about 10 ohm, a common-mode drop near 30 mV
xheader load pd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=17.4 pd=102.9 ps=123.5

.ends limiter_buffer
