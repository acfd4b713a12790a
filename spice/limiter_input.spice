.subckt limiter_input vdd vss in_p in_n out_p out_n vbn

* 100 ohm differential termination, four 400 ohm units
* carries no DC, since both ends rest at the amplifier's output level
xterm1 in_p in_n vss sky130_fd_pr__res_high_po_5p73 l=5.9
xterm2 in_n in_p vss sky130_fd_pr__res_high_po_5p73 l=5.9
xterm3 in_p in_n vss sky130_fd_pr__res_high_po_5p73 l=5.9
xterm4 in_n in_p vss sky130_fd_pr__res_high_po_5p73 l=5.9

* coupling, 1.8 pF a side, one 30 x 30 um unit
xcouple_p in_p out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcouple_n in_n out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 400 kohm a side to the cells' own level, corner 0.22 MHz
* carries no DC, so its mismatch adds no offset
xbias_p1 out_p bias_p1 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_p2 bias_p1 bias_p2 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_p3 bias_p2 bias_p3 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_p4 bias_p3 level vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_n1 out_n bias_n1 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_n2 bias_n1 bias_n2 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_n3 bias_n2 bias_n3 vss sky130_fd_pr__res_high_po_0p35 l=106.2
xbias_n4 bias_n3 level vss sky130_fd_pr__res_high_po_0p35 l=106.2

* level replica of a cell's load, ten loads at a twentieth of the tail
* so that the first cell rests at the common mode of the others
xlevel1 vdd level1 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel2 level1 level2 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel3 level2 level3 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel4 level3 level4 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel5 level4 level5 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel6 level5 level6 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel7 level6 level7 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel8 level7 level8 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel9 level8 level9 vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel10 level9 level vss sky130_fd_pr__res_high_po_5p73 l=5.6
xlevel_tail level vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 75 uA
.ends limiter_input
