.subckt input_stage vdd vss in_p in_n fb_p fb_n out_p out_n vbn vbp pd

* input pair, common centroid
* 3.3 mA a side at 6 uA/um, gm 54 mS at gm/Id 16.5 for noise
* L 0.18 gives gm*ro 36, so ro (650 ohm) barely loads RL
* drawn as 30 units of 2 fingers a side, so 60 fingers of 9 um: an even unit
* count in each of the two rows makes the centroid exact, and the shorter
* finger keeps the gate resistance under 5 ohm
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=540 l=0.18 nf=60 ad=81 as=159.3 pd=558 ps=1115.4
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=540 l=0.18 nf=60 ad=81 as=159.3 pd=558 ps=1115.4

* tail 6.5 mA, 64 times the bias diode at 5 uA/um
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1280 l=0.5 nf=64 ad=185.6 as=191.4 pd=1299 ps=1339

* bleed 1.3 mA a side holds the RL drop to 0.5 V
xbleed_p out_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=155 l=0.25 nf=10 ad=22.47 as=26.97 pd=157.9 ps=189.5
xbleed_n out_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=155 l=0.25 nf=10 ad=22.47 as=26.97 pd=157.9 ps=189.5

* header, shared so that its drop and noise are common mode
* 3.9 mA of RL current, 8 ohm, so about 30 mV at tt
* pd high opens the only DC path from vdd to the input pins
* drawn as 80 fingers of 5 um to fit between the resistors and the vdd rail
xheader load pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=66 as=67.45 pd=426.4 ps=436.98

* pin keepers, on only in pd
* After a power-up with pd high they bring the inputs to vdd less a body-effected
* threshold, near the resting level, so the wake needs no 61 us recharge. At the
* resting level they sit in weak inversion.
xkeep_p vdd pd in_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_n vdd pd in_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RL 250 ohm as 2 segments of 500
xrl_p1 load out_n vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrl_p2 load out_n vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrl_n1 load out_p vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrl_n2 load out_p vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* Rf 310 ohm, RL width so that Rin tracks RL
xrf_p1 out_n fb_p vss sky130_fd_pr__res_high_po w=2.85 l=4.18
xrf_p2 out_n fb_p vss sky130_fd_pr__res_high_po w=2.85 l=4.18
xrf_n1 out_p fb_n vss sky130_fd_pr__res_high_po w=2.85 l=4.18
xrf_n2 out_p fb_n vss sky130_fd_pr__res_high_po w=2.85 l=4.18

.ends input_stage
