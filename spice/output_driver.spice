.subckt output_driver vdd vss in_p in_n out_p out_n vbn pd

* source followers
* L 0.18 for the same reason as the gain pair, and its ro is four times that at 0.15
* the outer strips are the drains, so the source has the six inner ones
* 5.2 mA a side, gm 53 mS, 17 ohm out with gmb and gds
xfollow_p drain in_p source_p vss sky130_fd_pr__nfet_01v8 w=204 l=0.18 nf=12 ad=34.51 as=29.58 pd=242.1 ps=207.5
xfollow_n drain in_n source_n vss sky130_fd_pr__nfet_01v8 w=204 l=0.18 nf=12 ad=34.51 as=29.58 pd=242.1 ps=207.5

* header in both drains, off in pd, so that RD cannot lift the followers
* into the output capacitors while the sinks are off
* 10.4 mA at 8.7 ohm, 91 mV at tt that the followers' 0.6 V of margin takes
* 80 fingers of 5 um fit between the outputs and the vdd rail
* the outer strips are the source
xheader drain pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* drain clamp, on in pd
* The header still leaks a few uA hot, which the followers, their gates lifted
* by RD, would carry into the output capacitors, raising the pins to 1.3 V over
* 100 ms at ff_hot. The clamp takes the leakage to vss and lets the pins fall
* to vss through the followers instead.
xclamp_drain drain pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink 5.2 mA, 50 times the bias diode
xsink_p source_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055
xsink_n source_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055

* back termination 30 ohm, so 48 ohm out with the follower
xrbt_p1 source_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_p2 source_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_p3 source_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_p4 source_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_n1 source_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_n2 source_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_n3 source_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrbt_n4 source_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.83

.ends output_driver
