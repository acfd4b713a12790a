.subckt limiter vdd vss in_p in_n rx_p rx_n pd
xbias vdd vss vbn pd limiter_bias
xinput vdd vss in_p in_n c0_p c0_n vbn limiter_input
xcell1 vdd vss c0_p c0_n c1_p c1_n vbn limiter_cell
xcell2 vdd vss c1_p c1_n c2_p c2_n vbn limiter_cell
xcell3 vdd vss c2_p c2_n c3_p c3_n vbn limiter_cell
xcell4 vdd vss c3_p c3_n c4_p c4_n vbn limiter_cell
xcell5 vdd vss c4_p c4_n c5_p c5_n vbn limiter_cell
xcell6 vdd vss c5_p c5_n c6_p c6_n vbn limiter_cell
xbuffer vdd vss c6_p c6_n rx_p rx_n vbn pd limiter_buffer
xloop vdd vss rx_p rx_n c1_p c1_n vbn offset_loop

* estimated wire loads until drawn
* cells abut in signal order, about 30 um of met2 from one cell's loads to the next pair
cwire_c0_p c0_p vss 5f
cwire_c0_n c0_n vss 5f
cwire_c1_p c1_p vss 8f $ also to the loop's feedback pair
cwire_c1_n c1_n vss 8f
cwire_c2_p c2_p vss 5f
cwire_c2_n c2_n vss 5f
cwire_c3_p c3_p vss 5f
cwire_c3_n c3_n vss 5f
cwire_c4_p c4_p vss 5f
cwire_c4_n c4_n vss 5f
cwire_c5_p c5_p vss 5f
cwire_c5_n c5_n vss 5f
cwire_c6_p c6_p vss 5f
cwire_c6_n c6_n vss 5f
* the output runs to the pads and back to the loop's sense resistors
cwire_rx_p rx_p vss 20f
cwire_rx_n rx_n vss 20f
* the input runs from the amplifier's outputs across the termination
cwire_in_p in_p vss 15f
cwire_in_n in_n vss 15f
.ends limiter
