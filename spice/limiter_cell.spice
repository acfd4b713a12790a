.subckt limiter_cell vdd vss in_p in_n out_p out_n vbn

* gain pair, 0.7 mA a side at 23 uA/um, gm/Id about 10, fT about 55 GHz
* 5 um fingers, as the bias core's diode, whose threshold must track them
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.5 as=10.3 pd=31.8 ps=44.1
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.5 as=10.3 pd=31.8 ps=44.1

* tail, 12 times the bias diode, 1.39 mA at tt
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=22.5 as=28.3 pd=159 ps=171.3

* RD about 380 ohm, gain gm RD about 2.4
* gm follows 1 over the bias core's res_high_po, so the gain is a ratio of two resistors
xrd_p vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=5.6
xrd_n vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=5.6

* neutralisation, about 14 fF from each input to its in-phase output
* It cancels most of the pair's Miller capacitance on the previous cell's load,
* which takes six cells from 1.85 to 2.57 GHz at tt.
xneutral_p in_p out_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xneutral_n in_n out_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
.ends limiter_cell
