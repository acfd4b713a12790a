.subckt offset_loop vdd vss sense_p sense_n inject_p inject_n vbn

* balanced integrator, RC about 5 us
* The amplifier's inputs carry no DC, so neither resistor nor capacitor matching sets an offset.
xinput_n sense_n minus vss sky130_fd_pr__res_high_po_0p35 l=800 $ 0.9 Mohm
xinput_p sense_p plus vss sky130_fd_pr__res_high_po_0p35 l=800
xintegrate1 nulled minus sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xintegrate2 nulled minus sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xintegrate3 nulled minus sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnull filter nulled vss sky130_fd_pr__res_high_po_1p41 l=50 $ 12 kohm, 2/gm of the pair
* Above about 2 MHz the amplifier no longer holds minus and the capacitor feeds the input
* through to the filter node with the wrong sign, which raised the limiter's gain 1.6 dB near 5 MHz.
* xnull and the low-pass ahead of xfeed_p leave about 0.9 dB near 3 MHz.
xbalance1 plus vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbalance2 plus vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbalance3 plus vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* amplifier pair, weak inversion, 320 um2 for its threshold mismatch, l = 8 for a gain of about 350
* A cascode would need its gate above the higher input, which a power-up drives 0.3 V apart.
xamp_plus mirror plus common vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xamp_minus filter minus common vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xamp_tail common vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 17 uA

* mirror load, lvt for headroom at a high sense level
* Wide, so that the filter node swings to 0.2 V from vdd, and 320 um2 for the lvt's large threshold mismatch.
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=10 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xload_out filter mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=10 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* feedback reference
xref_load reference reference vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_tail reference vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_cap reference vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* low-pass ahead of the feedback gate
xsmooth filter gate_p vss sky130_fd_pr__res_high_po_0p35 l=90 $ 100 kohm
xsmooth_cap gate_p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 3.6 MHz with xsmooth

* feedback pair, 100 uA a side into cell 1's loads
* Range about 80 mV at cell 1's output. At 50 uA a side one sample of 16 on the
* extracted amplifier ran out of it and the output stood at -294 mV.
* The loop's sign is set here: xfeed_p's drain on inject_p makes a positive sense difference sink more from inject_p.
xfeed_p inject_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfeed_n inject_n reference source_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdegenerate source_p source_n vss sky130_fd_pr__res_high_po_1p41 l=15 $ 3.7 kohm, sets the loop gain
xtail_p source_p vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 100 uA
xtail_n source_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 100 uA
.ends offset_loop
