Design notes
============

These notes record how ardband-amp was sized and drawn, its operating point, the runs that set each choice, and every design failure met, with its cause and fix. Every figure names the run that made it and says whether it comes from the schematic or from the extracted layout. ``signoff run`` simulates the four leaves as capacitance-extracted layouts. ``--schematic`` runs use the schematics with junction areas and no wire loads.

Device sweeps
-------------

``make sweeps`` runs ``sweeps/nfet_gmid.spice`` and ``sweeps/pfet_gmid.spice`` at tt, 27 C, with the drain at 0.6 V (nfet) or 0.4 V below the source (pfet), on a 10 um, two-finger device. fT is gm over 2 pi Cgg.

nfet_01v8:

=======  =======  ============  =====  =====  ========  =========
L (um)   Vgs (V)  Id/W (uA/um)  gm/Id  gm*ro  fT (GHz)  Vdsat (V)
=======  =======  ============  =====  =====  ========  =========
0.15     0.75     7.5           15.2   17.8   25        0.078
0.15     0.80     14.8          12.6   17.4   40        0.100
0.15     0.85     25.9          10.2   16.5   55        0.125
0.18     0.75     5.4           17.0   35.3   16        0.079
0.18     0.80     11.5          13.9   34.1   28        0.102
0.18     0.85     21.1          10.9   30.4   39        0.126
0.25     0.80     10.4          12.6   44.5   16        0.122
0.50     0.75     4.9           12.6   94.9   3.8       0.128
0.50     0.80     8.7           10.0   79.3   5.1       0.159
=======  =======  ============  =====  =====  ========  =========

pfet_01v8:

=======  =======  ============  =====  =====  =========
L (um)   Vgs (V)  Id/W (uA/um)  gm/Id  gm*ro  Vdsat (V)
=======  =======  ============  =====  =====  =========
0.15     -1.0     11.5          6.9    6.7    0.229
0.25     -1.1     5.7           8.5    22.7   0.207
0.25     -1.2     11.4          6.0    14.7   0.284
0.50     -1.2     3.8           7.8    43.6   0.225
=======  =======  ============  =====  =====  =========

The pfet_01v8 switch at L = 0.15 um has an on-resistance of 7.1 kohm um at Vsg = 1.2 V and 4.3 kohm um at 1.5 V (same run, 10 mV across it).

A 0.15 um nfet has gm*ro of 17 at these densities, and a 0.18 um one 34, which is two to four times what the plan assumed. The input pair uses L = 0.18 um so that its ro hardly loads RL. The gain pair and the followers first used L = 0.15 um for their lower capacitance, with ro counted in RD' as planned. They now use 0.18 um, because the 0.15 um devices lost gm with temperature at ff (Gain over temperature). Tails and sinks use L = 0.5 um at 5 uA/um, where Vdsat is 0.13 V.

The kit's res_high_po model has one head term of 345.8 ohm um/(w + 0.156 um), not one at each end, and a body length of l + 0.247 um at 325 ohm/sq. Segment lengths in the schematics come from that form. Low-value resistors are parallel segments so that the body, which carries the temperature coefficient, stays the larger part.

Operating point at tt
---------------------

tt, 1.8 V, 27 C. The input stage's small-signal values are from the dc operating point of the first cut's schematics (``show`` of every MOSFET), and the bias change since then moved its tail current by under 1 % (``make bias``). The gain stage's and the driver's are from the operating point of a design run on their present schematics. The levels are from the ``dc`` bench on the extracted leaves (``signoff sim crossings/ardband_amp.toml dc``).

==========================  ===============  ===============  ================  ================
quantity                    input_stage      gain_stage       output_driver     bias_gm
==========================  ===============  ===============  ================  ================
signal device               540/0.18, nf 60  120/0.18, nf 12  204/0.18, nf 12   core 40/2, 160/2
current a side              3.27 mA          1.94 mA          5.20 mA           50 uA a branch
tail or sink                6.54 mA          1.94 mA a side   5.20 mA a side    0.40 mA in all
gm                          54 mS            24 mS            53 mS
ro                          660 ohm          1.58 kohm        715 ohm
load                        RL 250 ohm       RD 180 ohm       Rbt 30 ohm
degeneration                                 Rs 29 ohm,
                                             Cs 4.5 pF
bleed                       1.29 mA a side   none
IR drop                     0.50 V on RL     0.35 V on RD
drain level                 d1 1.30 V        d2 1.45 V        source 0.51 V     vbn 0.75 V
tail or sink Vds            0.47 V           0.41 V           0.51 V
Vdsat of tail or sink       0.13 V           0.13 V           0.13 V
==========================  ===============  ===============  ================  ================

Power at tt is 38.3 mW (``power`` bench, extracted leaves).

Bias
----

``bias_gm`` is a beta multiplier with K = 4 and 50 uA a branch. Its core NMOS (40/2 and 160/2 um) run in moderate inversion, at the inversion level of the signal pairs, so that each gm tracks 1/Rb over temperature as well as over the resistor corners. Rb is one res_high_po of 2.85 x 10.5 um (1.43 kohm, 72 mV at 50 uA). The PMOS mirror (120/3 um) feeds the ``vbn`` diode (40/0.5 um at 200 uA, the density of every tail and sink) through a 480/3 um copy, and an NMOS copy feeds the ``vbp`` diode. A start-up branch injects into ``gate_n`` whenever the core carries no current and is off once it does (Start-up and restart).

The bias core's threshold mismatch moves every gm of the amplifier together, so its spread sets most of the gain's spread over mismatch. ``make bias`` runs ``benches/bias.spice`` (the bias block and one copy of the input stage's tail at its resting drain level) over 16 fixed-seed mismatch samples on the schematic.

=====================================  ================================  ================================
run at ss_cold, 16 samples             first cut                         present design
=====================================  ================================  ================================
core                                   10/0.5 and 40/0.5 um, K = 4       40/2 and 160/2 um, K = 4
PMOS mirror                            40/0.5 um                         120/3 um
vbn diode                              20/0.5 um at 100 uA               40/0.5 um at 200 uA
vbn diode current                      64.9 to 78.0 uA, sigma 5.5 %      144.4 to 151.2 uA, sigma 1.3 %
input stage tail                       sigma 6.5 %                       sigma 2.1 %
=====================================  ================================  ================================

The first-cut figures are from the same bench run on the first cut's bias block. Which devices set the spread was found with design runs on a parameterised copy of the core, which are not part of the project. A single device's Vgs over 30 samples at tt gave 4.4 mV um for the nfet and 5.9 mV um for the pfet (sigma times the square root of the gate area). With the core NMOS and Rb enlarged and the PMOS mirror at 40/1 um, the spread stayed near 3 %. Enlarging the PMOS mirror to 160/4 um took it to 1.3 %. The PMOS mirror is therefore the main source, then the core pair, then the ``vbn`` diode against the tails. The present design gives the PMOS mirror 360 um2 of gate a device, the core pair 80 and 320 um2, and the diode 20 um2.

The ``bias`` bench also gives the mean currents. The ``vbn`` diode carries 202 uA at tt, 148 uA at ss_cold and 220 uA at ff_cold. The ss_cold current is low because gm follows 1/Rb and Rb is at its high corner.

Start-up and restart
--------------------

A beta multiplier has a stable state with no current, so the start-up must lead it out of that state after any history of the supply. The branch compares two currents at ``sense``. xstart2 copies half the core current from ``gate_p``, 25 uA. xstart3, 0.42/16 um, pulls the other way with its gate on ``vbp``. While the core is dead, xfeed_p carries nothing and the ``vbp`` diode lets ``vbp`` rise close to vdd, so xstart3 pulls ``sense`` low, the inverter (xstart4, xstart5) drives ``start`` high, and the injector xstart1 lifts ``gate_n`` from vdd. Once the core runs, ``vbp`` falls to about 0.5 to 0.7 V, xstart3 is nearly off against the 25 uA of xstart2, ``start`` falls to vss, and xstart1's gate sits below its source. Both currents come from the core, so the decision follows its present state and no stored charge takes part. Each supply dip therefore ends as a power-up does, whatever its depth and length.

xstart3's gate on ``vbp`` rather than on vdd makes it strong only while the core is dead. With its gate on vdd it would carry 2.1 to 5.7 uA over the corners (a design run of the device alone at Vgs = Vds = vdd), 5.7 uA at ff, 1.9 V, -20 C, all of it drawn while the core runs. Its length keeps it weak against xstart2 during the start, so that ``sense`` rises as soon as the core carries a few uA.

=======  ==================  ===================  ================  =================
corner   vbp, core dead (V)  vbp, core up (V)     start-up (uA)     injector (A)
=======  ==================  ===================  ================  =================
tt       1.71                0.65                 0.044             2e-24
ss_hot   1.59                0.63                 0.037             2e-20
ss_cold  1.63                0.49                 0.0005            8e-29
ff_cold  1.80                0.70                 0.090             6e-28
ff_hot   1.57                0.70                 0.138             2e-19
=======  ==================  ===================  ================  =================

The start-up column is all that the branch draws from vdd once the core runs (xstart1, xstart2 and xstart4), and the injector column is xstart1's own current. Both are read at the end of the ``startup`` bench with ``--schematic --at injector=1``, and the core-up ``vbp`` from the same runs. The core-dead ``vbp`` is the same bench on the extracted leaves of a copy with the planted start-up fault applied, whose injector cannot start the core.

The ``restart`` bench starts the amplifier from vdd = 0, lets it settle for 300 us, takes vdd down to the dip level in 1 us, holds it there, returns it to vdd over the return time and reads the supply current 150 us later. Row ``restart``, of the project's own, asks for at least 5 mA at every corner over all eight combinations of a dip to 0 or 0.3 V, 20 us or 1 ms long, with a 1 us or 1 ms return.

=======  ==============  ===========================  ==========================================
corner   before the dip  after, eight histories       one-shot fault, eight histories
=======  ==============  ===========================  ==========================================
tt       21.30 mA        21.31 to 21.43 mA            0.07 to 21.31 mA, 6 under 5 mA
ss_hot   20.86 mA        20.87 to 20.94 mA            20.71 to 20.94 mA, none under
ss_cold  16.22 mA        16.22 to 16.36 mA            0.07 to 0.58 mA, all 8 under
ff_cold  23.44 mA        23.45 to 23.57 mA            0.06 to 23.41 mA, 6 under
ff_hot   19.90 mA        19.90 to 20.00 mA            19.90 to 20.00 mA, none under
=======  ==============  ===========================  ==========================================

The first two columns are ``signoff run signoff/ardband_amp.toml`` on the extracted leaves (the ``startup`` row before the dip, the ``restart`` row after). The fault column is the ``restart`` bench run with ``signoff sim`` at each corner on a copy with ``tests/faults/startup_one_shot.patch`` applied and rebuilt, which restores the previous release's one-shot latch. That latch stays dead at tt and ff_cold after every dip to 0 V and after 1 ms at 0.3 V, and at ss_cold after every dip. A 20 us dip to 0.3 V leaves it charged enough to come back at tt and ff_cold. At 105 C leakage drains ``sense`` within the dip and re-arms it, so the fault passes at ss_hot and ff_hot, as the review of the previous release found. The sign-off run's fault check reports the row failing in 20 of its 40 cases.

A design run of the same bench on the schematic at the five corners, with dips to 0.5, 0.7, 0.9, 1.1 and 1.3 V for 20 us and returns of 1 us and 100 us, restarted every case (16.1 to 23.7 mA).

Power-down
----------

A high level on ``pd`` turns every current of the amplifier off and leaves no DC path from vdd to its pins. Turning the bias off alone would not do. RL and Rf tie each input to vdd, and with the gain tails off RD lifts the followers' gates, so the followers would charge the output capacitors about 0.6 V above their level, and the sinks would starve for several microseconds on waking. Only the bias block has an inverter. Every other device takes ``pd`` itself.

=============  ================  ==============  ====================================================
block          device            size (um)       function
=============  ================  ==============  ====================================================
bias_gm        xpd_p, xpd_n      1, 0.5 / 0.15   inverter, ``pd_b``
bias_gm        xclamp_gate_n     nfet 1 / 0.15   ``gate_n`` to vss, the core in its zero-current state
bias_gm        xclamp_gate_p     pfet 2 / 0.15   ``gate_p`` to vdd
bias_gm        xclamp_vbn        nfet 4 / 0.15   ``vbn`` to vss, tails and sinks off
bias_gm        xclamp_vbp        pfet 4 / 0.15   ``vbp`` to vdd, bleeds off, start-up armed
bias_gm        xstart6           pfet 2 / 0.15   in series with the injector, off in pd
input_stage    xheader           pfet 400 / 0.15 over the four RL segments, shared by both sides
input_stage    xkeep_p, xkeep_n  nfet 10 / 0.15  each input towards vdd less a threshold, in pd
output_driver  xheader           pfet 400 / 0.15 in both followers' drains
output_driver  xclamp_drain      nfet 2 / 0.15   followers' drains to vss, in pd
=============  ================  ==============  ====================================================

The start-up of this release holds no state, so ``pd`` arms it by the clamps alone. With ``gate_p`` at vdd xstart2 carries nothing, with ``vbp`` at vdd xstart3 pulls ``sense`` low, and ``start`` goes high. The injector would then push current into the clamped ``gate_n`` for the whole power-down, 0.2 to 0.3 mA by the plan review's estimate, so xstart6 opens its drain while ``pd`` is high. When ``pd`` falls the clamps open, xstart6 closes and xstart1 lifts ``gate_n`` as at power-up, so the wake is the injector's and not leakage's. The planted fault makes the start-up the one-shot latch of the release before. ``pd`` clamps that core but leaves the latch set, and the ``wake`` bench reads no wake at any of the five corners. 300 us after ``pd`` falls the supply current is 0.03 to 0.06 mA and the output lies 99 to 102 dB under its working amplitude (``signoff run``, fault one_shot_after_pd).

Each header is 400 um wide at L = 0.15 um, drawn as 80 fingers of 5 um, which is about 8 ohm at tt (3.3 kohm um in a DC run of a 100 um device at Vds = 40 mV). The input stage's header carries only the RL current, 3.9 mA at tt, and drops about 30 mV. Its drop and its noise are common mode because both sides share it. It lowered d1 and the input tail by 27 mV at tt on the schematic (``dc`` bench with and without it), and the headroom table below gives its share at every corner. The driver's header carries both followers, 10.4 mA at tt, and drops 91 mV, which the followers' margin of about 0.6 V takes. The cost to every row is small. The table gives each row's worst corner in the release before and in this one, both from ``signoff run`` on the extracted leaves.

===============================================  ==========  ===========  ============
row, worst corner                                before      with pd      change
===============================================  ==========  ===========  ============
S21 high range, ss_hot (dB)                      16.09       16.03        -0.06
S21 low range, ff_hot (dB)                       6.86        6.80         -0.06
bandwidth high range, ff_hot (GHz)               1.69        1.68         -0.01
bandwidth low range, ss_hot (GHz)                2.86        2.84         -0.02
S11 worse range, ff_hot (dB)                     -16.4       -16.2        +0.2
NF at 500 MHz, ss_hot (dB)                       5.94        5.96         +0.02
group-delay variation, ss_cold (ps)              22.0        21.9         -0.1
loop phase margin, ss_cold (deg)                 74.3        74.2         -0.1
supply current after start-up, ss_cold (mA)      16.2        16.2         0
eye height, ss_hot (dB)                          16.01       15.96        -0.05
model S21 error, ff_hot (dB)                     0.31        0.31         0
===============================================  ==========  ===========  ============ In the drawing, each header is a row of 80 fingers between its block's resistors or outputs and its vdd rail, so neither block grew. The bias block's seven small devices sit in two rings above the right end of its core row. ``pd`` enters the top at its left edge on met2 in the channel under the ``vbn`` bus and rises on met3 to each block's pin. The ``pd`` pin loads its driver with 1.25 pF, nearly all of it the headers' gates (``rejection`` bench at tt on the extracted layout).

The keepers matter only when ``pd`` has been high since power-up. The coupling capacitors are then empty, and the input network alone would need several of its 61 us time constants to bring the inputs to 1.27 V. The keepers bring them within 300 us to vdd less a body-effected threshold, near the resting level. Entered from a running amplifier, ``pd`` leaves the inputs at their resting level, where the keepers are in weak inversion.

``pd_idd`` is read over the last 10 us of 300 us powered down. It is 0.078 uA at tt and 19.1 uA at ff_hot, where the headers' leakage flows through the drain clamp (``signoff run``). The ``wake`` row and the mode changes are in the datasheet's power-down tables (``make integration``), and every case wakes within 0.6 us.

Range resistor and the mismatch rows
------------------------------------

The low range is centred in its 5.5 to 9 dB window by the range resistor's segment length. Each side of the switch has four 5.73 um segments in parallel, now 3.5 um long (67 ohm a side). They were 1.09 um long (34 ohm) before the gain stage was degenerated and RD raised to 180 ohm, and 1.57 um in the first cut. The low range is lowest at ff_hot and highest at ss_cold, and the rows run 16 mismatch samples at both and at ff_cold (``signoff run signoff/ardband_amp.toml``, extracted leaves).

=============================  ==============  ==============  ==============
low range (dB)                 ss_cold         ff_cold         ff_hot
=============================  ==============  ==============  ==============
nominal                        7.45            7.19            6.86
16 samples                     7.22 to 7.84    7.02 to 7.50    6.67 to 7.14
margin to the window           1.16            1.50            1.17
=============================  ==============  ==============  ==============

The drawn release before this change read 6.48 to 6.96 dB at ss_cold and 7.98 to 8.43 dB at ff_cold, and at ff_hot 5.67 dB nominal and 5.4995 dB at its worst sample, under the window. At tt in the high range the 16 samples now lie from 16.34 to 16.73 dB (0.39 dB), against 16.37 to 16.78 dB before and 15.56 to 16.99 dB in the first cut. The output offset has a standard deviation of 4.9 mV over the same samples, against 6.8 mV before.

The start-up change touched no matched device, and the nominal figures did not move, but under the same seeds the samples fall differently. Before it, the low range read 7.33 to 7.70, 7.07 to 7.41 and 6.76 to 7.05 dB at the three corners, the high range 16.40 to 16.71 dB, and the offset's standard deviation 4.5 mV.

Gain over temperature
---------------------

The drawn release lost 2.1 dB of high-range gain from -20 to 105 C at ff, 1.9 V, R and C low, against 0.46 dB at tt (``make datasheet``). Design runs split the loss by stage. They simulate the gain stage and the output driver as parameterised scratch copies of their schematics, with the input stage and the bias extracted, and read the gain of each stage at 100 MHz from an AC run. These copies are not part of the project. Their d2 carries an estimated 140 fF a side and 13 fF across, which puts the drawn release's high-range bandwidth within 0.02 GHz of its extraction at tt and ss_hot. At ff, 1.9 V, R and C low the input stage held its gain within 0.01 dB, because its feedback sets it, while the gain stage lost 1.66 dB and the output driver 0.70 dB. At ss, 1.7 V the gain stage gained 0.24 dB.

The operating points of the same runs give the cause. The bias core holds the gm of its own L = 2 um devices to 1/Rb, and the current it sets rises with temperature. A device of the kit's 0.15 um length bin does not follow it at ff.

=====================================  ==========  ====================  ====================  ==========
device at ff, 1.9 V, R and C low      L (um)      current, -20 to 105 C  gm, -20 to 105 C      gm change
=====================================  ==========  ====================  ====================  ==========
gain pair, drawn release               0.15        2.18 to 2.85 mA        34.3 to 27.2 mS       -21 %
follower, drawn release                0.15        5.86 to 7.67 mA        72.1 to 53.9 mS       -25 %
gain pair, present design              0.18        2.13 to 2.77 mA        28.2 to 26.1 mS       -7.6 %
follower, present design               0.18        5.70 to 7.42 mA        62.3 to 56.9 mS       -8.7 %
=====================================  ==========  ====================  ====================  ==========

The same scratch runs with the gain pair at L = 0.25 um held the gain stage within 0.4 dB from -20 to 105 C at every process corner, and with the pair and the followers at 0.18 um the gain stage moved between -0.67 and +0.27 dB and the driver between -0.21 and -0.36 dB. The pair and the followers were moved to L = 0.18 um, which costs less capacitance than 0.25 um. The gain pair's degeneration, described below, then makes the gain stage's gain mostly a ratio of RD to Rs and halves what is left. In the design runs the whole amplifier moves at most 0.26 dB from -20 to 105 C at any process, supply and resistor corner of the specification. The datasheet's temperature sweep on the extracted layout is the figure that counts, in the table below.

.. include:: tables/temperature.rst

Gain stage degeneration
-----------------------

The gain pair's sources sit on two tails of 1.94 mA each, with Rs of 29 ohm and Cs of 4.5 pF between them. Rs carries no bias current, so the split costs no headroom. In the differential half circuit the pair's transconductance is gm / (1 + gm Rs / 2), about 0.74 gm at tt, and RD rose from 133 to 180 ohm to keep the high range near 16.5 dB. The capacitor's zero at 1 / (2 pi Rs Cs), about 1.2 GHz, lies near the d2 pole and cancels it, and the pole it brings lies 1 + gm Rs / 2 times higher, about 1.6 GHz. The zero moves with the resistor and capacitor corners, and the capacitor was sized so that the high range's S21 rises nowhere more than 0.05 dB above its 100 MHz value at any corner.

The degeneration does three things at once. It lifts the high-range bandwidth to 1.69 GHz at its worst corner (ff_hot) on the extracted leaves, against 1.48 GHz before (Stretch rows). It widens the pair's linear range, which moves the low range's output P1dB at ss_cold from -18.9 to -15.7 dBm. And it leaves less of the gain to the pair's gm, so the gain moves less with temperature. It costs 0.11 dB of NF at tt and nothing in power.

Rs is four 5.73 um segments of 0.8 um in parallel in one row with dummy ends, every other segment turned end for end. Cs is four 23.5 um MIMs in a 2 x 2 array whose plates alternate, so that both sources carry the same bottom-plate capacitance. The split tails are interleaved in one row with dummy ends, as the single tail was. The pair's units can no longer share a source strip between the two sides, so each run of like units has its own diffusion.

Compression stage by stage
--------------------------

``make stages`` runs ``benches/stages.spice`` at each locked corner in both ranges on the extracted leaves. It steps a balanced 100 MHz tone from 50 ohm a side, reads the fundamental at the pins, at d1, at d2 and at the port, and prints each stage's gain change at the chain's 1 dB compression point.

=========  ======  ============  =============  ===========  ===========  ============
corner     range   input P1dB    output P1dB    pins to d1   d1 to d2     d2 to port
                   (dBm)         (dBm)          (dB)         (dB)         (dB)
=========  ======  ============  =============  ===========  ===========  ============
tt         high    -20.3         -4.8           -0.13        -0.87        -0.06
tt         low     -20.5         -14.1          -0.12        -0.92        -0.01
ss_hot     high    -20.0         -4.9           -0.14        -0.80        -0.12
ss_hot     low     -20.0         -13.6          -0.13        -0.91        -0.02
ss_cold    high    -21.9         -6.7           -0.12        -0.86        -0.07
ss_cold    low     -22.2         -15.8          -0.12        -0.93        -0.01
ff_cold    high    -19.8         -4.4           -0.13        -0.89        -0.05
ff_cold    low     -20.1         -13.9          -0.12        -0.93        -0.01
ff_hot     high    -20.4         -5.3           -0.13        -0.82        -0.10
ff_hot     low     -20.4         -14.5          -0.13        -0.91        -0.01
=========  ======  ============  =============  ===========  ===========  ============

The gain stage compresses first at every corner and in both ranges, with the input stage a tenth of a decibel down and the driver less. The same run on the drawn release before the degeneration gave 0.90 to 0.99 dB across the gain stage and 0.03 to 0.09 dB across the input stage, at -25.9 to -21.8 dBm of input. The earlier notes, datasheet and pending list named the input stage as the limit. That reading came from the total P1dB falling at the same input level in both ranges, which a limit ahead of the range switch also gives, and it was wrong.

Stretch rows
------------

Each stretch row of the specification got three attempts of different kinds, each run at the row's worst corner and costed at tt. The runs are the scratch design runs of the temperature section, with the changed blocks as schematics and the input stage and bias extracted, unless the table says otherwise. The reference is the L = 0.18 um design before degeneration.

High-range bandwidth of 1.6 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn release read 1.48 GHz at ss_hot, 1.57 GHz at ss_cold and 1.53 GHz at ff_hot. A run that adds 100 fF a side to one node at ss_hot costs 0.16 GHz at d2, 0.06 GHz at d1 and 0.01 GHz at the inputs, so d2 sets most of the bandwidth, with d1 close behind.

.. list-table:: Bandwidth attempts, high range
   :header-rows: 1

   * - attempt
     - change
     - BW at ss_hot (GHz)
     - at tt, S21 (dB), BW (GHz), S11 (dB), NF (dB), group-delay variation (ps), power (mW)
   * - reference
     - gain pair and followers at L = 0.18 um
     - 1.46
     - 16.21, 1.75, -24.4, 4.69, 14.1, 38.6
   * - 1, current
     - gain pair 180 um at 5.8 mA, RD 88 ohm, the same load drop
     - 1.54
     - 15.90, 1.85, -26.5, 4.55, 12.8, 42.1
   * - 2, input pair
     - input pair 400 um instead of 540 um, Rf 266 ohm for the match, input stage as schematic with estimated wiring (reference 1.43 GHz on the same copy)
     - 1.61
     - 14.97, 1.98, -27.6, 5.36, 11.1, 38.6
   * - 3, capacitive degeneration
     - split tails, Rs 29 ohm and Cs 4.5 pF between the sources, RD 180 ohm, range resistor 67 ohm a side, the present schematics
     - 1.70
     - 16.49, 1.99, -24.6, 4.80, 8.9, 38.3

More current raises gm at d2, but the gain must then come from a lower RD on the same capacitance, and d1 does not move, so 50 % more current bought only 5 % of bandwidth. The smaller input pair reaches 1.61 GHz at ss_hot, 1.72 GHz at ss_cold and 1.70 GHz at ff_hot, but its gain falls 1.2 dB with Rf, which leaves the high range 0.78 dB above its 13 dB floor at ff_cold, and its NF at ss_hot reads 6.55 dB against the 7 dB limit. It spends binding margin on a stretch goal and was not taken. The degeneration was taken. Its zero sits near the d2 pole and its pole about 1.35 times higher. In the scratch copy a 3 pF capacitor gave 1.52 GHz at ss_hot, 4 pF 1.60 GHz and 4.5 pF 1.64 GHz. The present schematic, whose resistors carry the fixed-width names that Magic extracts, reads 1.70 GHz with 4.5 pF, and the high range's S21 rises nowhere above its 100 MHz value at any sign-off corner. The low range, whose d2 pole is higher, then rises by up to 0.5 dB near 1 GHz, which no row limits. On the extracted leaves the drawn design reads 1.72 GHz at ss_hot, 1.85 GHz at ss_cold and 1.69 GHz at ff_hot (``signoff run signoff/ardband_amp.toml``), and the whole extracted top 1.72, 1.84 and 1.68 GHz (``signoff run signoff/ardband_amp_layout.toml``). The row is met at every corner.

Low-range output P1dB of 0 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain stage compresses first (Compression stage by stage), at about the same d1 swing in both ranges. The figures below are the transistors' 100 MHz compression sweep (``compression`` deck) at ss_cold in the low range, with the range resistor re-centred in each attempt so that the low range reads 7.4 to 7.8 dB there. The model bench fits its limit to this sweep and gives the row's figure, which follows the transistors to within 0.15 dB.

.. list-table:: Compression attempts, low range, ss_cold
   :header-rows: 1

   * - attempt
     - change
     - input P1dB (dBm)
     - output P1dB (dBm)
     - at tt, S21 high (dB), BW (GHz), S11 (dB), NF (dB), group-delay variation (ps), power (mW)
   * - reference
     - gain pair and followers at L = 0.18 um
     - -25.8
     - -18.9
     - 16.21, 1.75, -24.4, 4.69, 14.1, 38.6
   * - 1, degeneration
     - the present design (bandwidth attempt 3)
     - -22.2
     - -15.7
     - 16.49, 1.99, -24.6, 4.80, 8.9, 38.3
   * - 2, narrower gain pair
     - gain pair 60 um instead of 120 um at the same current, so its overdrive and linear range grow, paid for with the high range's excess gain
     - -23.0
     - -16.6
     - 13.58, 1.90, -21.4, 5.00, 10.9, 38.5
   * - 3, current
     - gain stage current 1.5 times at the same pair width, RD 88 ohm
     - -23.8
     - -17.2
     - 14.52, 2.03, -24.4, 4.67, 9.7, 42.0

The narrower pair leaves the high range at 13.6 dB at tt, under its floor at ff once the spread is counted, and more current costs 3.4 mW for 1.7 dB. The degeneration gives the most and is the design. The best figure is therefore about -15.7 dBm at ss_cold, 16 dB short of the goal.

What 0 dBm needs. At the port 0 dBm is 0.447 V peak differential. The followers and back-termination pass about half of d2, so d2 must swing about 0.9 V peak differential, 0.45 V a side. In the low range each side of d2 sees RD in parallel with the range resistor and half the switch, about 59 ohm, so the gain pair must steer about 7.6 mA peak a side, twice the whole 3.9 mA of its tails. That alone needs about 6 mA more in the gain stage, about 11 mW, which takes the amplifier to about 49 mW at tt against the 45 mW limit. The input side is harder still. With 7.5 dB of low-range gain the input must take about -6.5 dBm, and the input stage, whose gain of about 5.5 is fixed by the match and the noise, must then swing about 1.2 V peak differential at d1. d1 rests 0.5 V below vdd, so each side would clip at the supply before it reached 0.6 V. The row is out of reach at 1.8 V within 45 mW with an active first stage. Reaching it would need the low range's attenuation in front of the input pair, which would change the 100 ohm match and the noise figure that the binding rows hold.

Headroom and the crossings
--------------------------

``make crossings`` runs ``sp``, ``startup``, ``restart``, ``wake`` and ``loop`` at each crossing that the specification's ranges allow, on the extracted leaves, and ``startup`` with a 10 ms and a 1 us supply ramp at ss_cold and at ff, res low, 1.7 V, 105 C. The levels are from the ``dc`` bench at the same corners (``signoff sim crossings/ardband_amp.toml dc --corner CORNER``), read at the end of a 420 us transient.

================================  ==========  ====  ==========  ====  ====
corner                            input tail  d1    gain tail   d2    sink
================================  ==========  ====  ==========  ====  ====
tt, 1.8 V, 27 C                   0.44        1.27  0.39        1.45  0.51
ss_hot (res high), 1.7 V, 105 C   0.33        1.12  0.27        1.30  0.39
ff_hot (res high), 1.7 V, 105 C   0.39        1.16  0.33        1.31  0.43
ss, res low, 1.7 V, 105 C         0.26        1.07  0.20        1.28  0.32
ff, res low, 1.7 V, 105 C         0.32        1.11  0.25        1.28  0.36
ss, res low, 1.7 V, -20 C         0.33        1.19  0.28        1.37  0.41
ff, res high, 1.9 V, -20 C        0.61        1.44  0.56        1.60  0.68
================================  ==========  ====  ==========  ====  ====

RD's larger drop (0.35 V against 0.28 V) took about 60 mV from the gain tails and the sinks, and the power-down header over RL took about 30 mV more from d1, the input tail and, through d1, the gain tail. Their least, 0.26 V for the input tail, 0.20 V for the gain tails and 0.32 V for the sinks at ss with the resistors low, 1.7 V and 105 C, keeps all of them above the 0.15 V at which the L = 0.5 um devices saturate.

=============================  ==========  ==========  ========  ========  =========  ========  ==========
crossing                       S21 high    S21 low     BW high   BW low    S11 worst  NF        PM (deg)
=============================  ==========  ==========  ========  ========  =========  ========  ==========
ss, res low, 1.7 V, 105 C      15.17 dB    7.03 dB     2.20 GHz  3.53 GHz  -22.2 dB   5.78 dB   74.3
ff, res low, 1.7 V, 105 C      15.54 dB    6.75 dB     2.17 GHz  3.58 GHz  -21.9 dB   5.67 dB   76.5
ss, res low, 1.7 V, -20 C      15.44 dB    7.34 dB     2.38 GHz  3.83 GHz  -19.7 dB   4.36 dB   74.3
ff, res high, 1.9 V, -20 C     16.95 dB    7.40 dB     1.84 GHz  3.15 GHz  -19.6 dB   4.16 dB   76.4
=============================  ==========  ==========  ========  ========  =========  ========  ==========

Every row held at every crossing in the release before the power-down (``make crossings``). The headroom table above was run again with the headers in place, but ``make crossings`` was not, so the two tables below and the crossings' wake are not yet taken on this release. The supply current after start-up reads 30.3, 29.0, 23.5 and 16.1 mA at the four crossings, in the order of the table. It is highest with the resistors at their low corner, because the bias current follows 1/Rb.

=============================  ============  ================  =================  ====================  ==============
start-up run                   ramp          supply current    start node         injector current      start-up draw
=============================  ============  ================  =================  ====================  ==============
ss_cold                        10 ms         16.2 mA           1e-5 mV            8e-29 A               0.0005 uA
ss_cold                        1 us          16.2 mA           1e-5 mV            8e-29 A               0.0005 uA
ff, res low, 1.7 V, 105 C      10 ms         29.0 mA           2e-5 mV            6e-20 A               0.076 uA
ff, res low, 1.7 V, 105 C      1 us          29.0 mA           2e-5 mV            6e-20 A               0.076 uA
=============================  ============  ================  =================  ====================  ==============

The supply current and the start node are read on the extracted bias. The injector's own current and the start-up's draw need the schematic's device names, so they come from the same runs with ``--schematic`` at the crossing configuration's ``*_injector`` corners, which set ``injector=1``. The start-up lets go on both ramps at both corners. The ``restart`` row holds at all four crossings, 16.14 to 30.27 mA over its eight histories.

Layout
------

Each block is one Magic Tcl script in ``layout/`` that places the kit's generated devices with the schematic's sizes and draws every wire by coordinates. ``make layout`` builds ``build/layout/*.gds`` in batch Magic, and ``layout/ardband_amp.tcl`` reads the four block layouts and wires them.

The floorplan follows the signal from left to right. The inputs enter at the left edge, the input stage, gain stage and output driver sit in one row, and the outputs leave at the right edge. The bias block sits below the row with its MIM decoupling at its right, and ``vbn`` and ``vbp`` run up to each stage in a 10 um channel on met2 with met3 drops. ``range_lo`` leaves at the right edge below the outputs. The top is 316 x 184 um (58,144 um2, ``signoff run signoff/ardband_amp_layout.toml``).

==============  ================  ==============================================================
block           size (um)         arrangement
==============  ================  ==============================================================
input_stage     68.5 x 94.5       pair as two rows of 32 two-finger units, ABBA in one row and
                                  reversed in the other, one dummy at each row end. Tail in one
                                  row with dummy ends. Bleeds in one n-well row with dummies.
                                  RL and Rf of both sides in one row, D RLp RFp RLn RFn RFn RLn
                                  RFp RLp D.
gain_stage      86.94 x 91.32     pair as 24 fingers of 10 um in two-finger units, A B B A A B
                                  B A B A A B, each run of like units in its own diffusion,
                                  dummy ends. Split tails interleaved in one row, two dummy
                                  fingers at each end. Rs row between tails and pair, four
                                  segments turned alternately, dummy ends. Cs as a 2 x 2 MIM
                                  array with alternating plates beside the core. RD and the
                                  range resistor in one mirror-symmetric row with 5.73 um
                                  dummies. Switch and range_lo inverter in their own rings.
output_driver   90 x 61           sinks as one 104-finger row, drains alternating ABBA, two
                                  dummy fingers at each end. Followers of 12 fingers of 17 um
                                  side by side with dummies, drains on the outer strips. Rbt in one row, D P N N P P N N P D.
bias_gm         276.3 x 70        PMOS mirror in three rows of 30 fingers, every device centred
                                  on the array. Core NMOS in one common-centroid row with n1 and
                                  nk interleaved, vbn diode at the row end after one dummy. Rb
                                  between two dummies. Four 30 x 30 um MIMs.
==============  ================  ==============================================================

The bias block's start-up sits right of the core row, its NMOS and PMOS each in their own ring. xstart3's gate bar rises on met3 to the ``vbp`` bus, and the start node runs on met1 between xstart3 and the inverter's row. Dropping the latch's two MIM plates left the block's outline as it was, with about 15 um free before the decoupling.

The ``vbn`` mirror spans the blocks. Its diode sits in the bias block's core row and each tail or sink in its own block's row, 40 to 230 um away, so only their random mismatch is simulated and a gradient across the die is not. Every dummy has all its terminals on its rail, so LVS drops it. Two asymmetries remain. The range switch's ten fingers give arm_p six diffusion strips and arm_n five, and in_p carries about 6 fF more wiring capacitance than in_n, because both outer gate buses of the pair are in_p. Each nfet group has a p-tap ring and each pfet group an n-tap ring. Every port is labelled on metal in each block's top cell and in the top.

The pair's gates are contacted at both ends of every finger. The MOSFET generator contacts only one end when L is under 0.26 um, so the input stage adds a poly bar with three contacts at each finger end. The pair was redrawn as 60 fingers of 9 um (540 um as before) so that an exact common centroid exists. The gate resistance worked out from the drawing is about 5.0 ohm on the in_p side, at the limit of 5 ohm, and a little less on the in_n side.

=====================================================  ===============
part, in_p side                                        resistance
=====================================================  ===============
distributed gate, 48 ohm/sq x 9 um / (12 x 0.18 um),   3.33 ohm
over 60 fingers
contacts, three at each finger end                     0.42 ohm
poly from contact to gate edge                         0.42 ohm
li, mcon and via1                                      0.05 ohm
four 1.6 um met2 gate buses, each fed from one end     0.43 ohm
via2 and the 1.2 um met3 trunk                         0.33 ohm
total                                                  4.98 ohm
=====================================================  ===============

The extraction holds no resistance, so the noise cost was run by adding 4.8 ohm, close to the estimate, in series with each gate of a scratch copy of the schematic (``sp`` at ss_hot, ``--schematic``). NF at 500 MHz rises from 5.76 to 5.97 dB there, and from 4.64 to 4.87 dB at tt. With one end contacted, about 16 ohm a side, the cost would be about three times larger.

The pair's drain column keeps its contact only under its own met1 strap, about a third of the finger, to take the drain strips off the source strips beside them. The drain current then runs up to 6 um along the diffusion, which drops about 90 mV at the far end of a finger. The gate and drain rest at the same level, so the pair keeps about a threshold of saturation margin. The extraction holds no diffusion resistance, so this drop is an estimate and no simulation shows it.

Supply straps. The kit's tech LEF allows 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4 (average, Tj 90 C), and 0.29 mA per via1 and 0.48 mA per via2 and via3. Each block's rails carry only its own current, and are sized for twice that current at ff_cold (input stage 4 um of met1 and met2, gain stage 4 um, output driver 6 um). In the top the supply current leaves through a 10 um met4 vss strap over the row's vss rails (68 mA) and enters through an 8 um met4 vdd strap above the row (54 mA), with 8 um met3 drops and via arrays onto each block's rails. Both carry more than twice the 23.9 mA that the amplifier draws at ff_cold. At the crossing with the resistors low at 105 C it draws 30.7 mA, which the vdd strap carries with a factor of 1.8.

Extracted capacitance
---------------------

Wiring capacitance is the sum of the extracted capacitors on each node (``signoff extract``), in the block and in the whole top. The schematics carried estimated wire loads until each block was drawn.

===========  =============  ==========================  ========================
node         estimate (fF)  extracted, in blocks (fF)   extracted, top (fF)
===========  =============  ==========================  ========================
in           30             110 (in_p), 104 (in_n)      127 (in_p), 118 (in_n)
d1           30             90 + 25                     116 (d1_p), 116 (d1_n)
d2           20             54 + 19 (p), 56 + 19 (n)    74 (d2_p), 77 (d2_n)
out          20             19 (out_p), 16 (out_n)      23 (out_p), 20 (out_n)
tail_p       none           374                         374
tail_n       none           370                         370
===========  =============  ==========================  ========================

The input stage carries most of it. Its first drawing read 136 fF at in_p and 149 fF at d1, mostly coupling from the generator's full-height drain and source strips of the 540 um pair to the tail node, and in_p to in_n coupling under the gate buses. A second pass cut the pair's drain contact back, narrowed and spread the buses, and shortened the bleeds' drain metal, which took the high-range bandwidth at tt from 1.72 to 1.79 GHz. Removing the input stage's wiring capacitance altogether in a scratch copy gave only about 2.0 GHz, so the rest of the loss against the schematic's 2.28 GHz comes from the extraction of the other blocks.

=======================  =============  ==============  ==============  ==============
figure, high range       run            schematic       extracted       whole extracted
                                                        leaves          amplifier
=======================  =============  ==============  ==============  ==============
S21 at 100 MHz           tt             16.50 dB        16.50 dB        16.50 dB
-3 dB bandwidth          tt             2.69 GHz        2.02 GHz        2.01 GHz
NF at 500 MHz            tt             4.82 dB         4.80 dB         4.80 dB
S21 at 100 MHz           ss_hot         16.06 dB        16.09 dB        16.09 dB
-3 dB bandwidth          ss_hot         2.27 GHz        1.72 GHz        1.72 GHz
NF at 500 MHz            ss_hot         5.97 dB         5.94 dB         5.94 dB
=======================  =============  ==============  ==============  ==============

The runs are ``signoff sim signoff/ardband_amp.toml sp --corner tt,ss_hot`` with and without ``--schematic``, and ``signoff run signoff/ardband_amp_layout.toml`` for the whole extracted top. The tail nodes carry the extraction's share of Cs as wiring, because Magic counts the top plate's met4 over the bottom plate's met3 inside each MIM as a wire capacitance, about 250 fF between tail_p and tail_n or 5 % more Cs than the schematic. The bias block's decoupling shows the same. The whole top carried 4.17 pF of wiring capacitance, against 3.84 pF before the degeneration, most of the difference in that share of Cs. With the power-down devices and the ``pd`` bus it carries 4.59 pF (the capacitors of the extracted top in ``signoff run signoff/ardband_amp_layout.toml`` at tt).

Model
-----

The Verilog-A model (``model/ardband_amp.va``) has, per range, a gain with a pole pair of natural frequency ``pole`` and quality factor ``quality`` and a zero on internal nodes, a differential and a common-mode R and C at the input, R and C at each output pin, a tanh limit on the differential drive, white and flicker input noise, and the supply current. For a quality factor of 0.5 or less the pair is two real poles. The fit in ``model/fit.tcl`` takes the ports from S11 and S22 with the bench's coupling capacitors and pad removed, and the common-mode input from a common-mode drive of the transistors (``benches/common_mode.spice``). It divides S21 by the model's own port dividers and fits what remains in log magnitude and phase by Levenberg-Marquardt up to twice the bandwidth, from three starts each with the zero in both half-planes, and then reweights the magnitude residuals up to 1 GHz in six rounds of Lawson's iteration, since the row judges the largest error. At every corner the pair is complex, of quality 0.64 to 0.66 in the high range and 0.71 to 0.75 in the low range, and the zero lies in the right half-plane (at tt, 2.19 GHz, 0.65 and -7.7 GHz in the high range, 3.28 GHz, 0.73 and -11.1 GHz in the low range). The zero stands for excess phase that no left-half-plane zero can give.

The agreement below is from ``make parameters``, the ``model`` bench at each corner, as model less transistors.

.. include:: tables/model_fit.rst

The model's eye and the transistors' agree within 0.1 dB of height at every corner in the high range, with the same latency of 162 ps at tt. The model's limit sits after its poles, where the transistors' sits in the gain stage, so the two agree on a 100 MHz tone by construction but may differ on fast edges at large amplitude.

The common-mode input is a separate R and C from each pin to the resting level, fitted from the common-mode drive. The transistors present about 465 ohm a side at 10 MHz, falling to about 410 ohm at 100 MHz and 224 ohm at 1 GHz at tt, because the input pair's tail blocks common-mode gm and Rf and RL set the level. One R and C cannot follow the step near 15 to 20 MHz, so the model's common-mode impedance is 5.5 to 6.6 % off at worst over the corners, at 10 MHz (``cm_input_err_pct`` of the ``model`` bench), and within a few per cent above.

The low range's output P1dB from the model is -15.8 to -13.6 dBm over the corners, against the stretch goal of 0 dBm (Stretch rows).

Measurement
-----------

The eye reduction knows the bit pattern. It samples the output once a bit at 64 phases, finds the latency by correlating the samples with the PRBS7 sequence that ``reduce/prbs7.tcl`` generates, and fails on an inverted output or on a best correlation under 0.5. The inner height is then the lowest one less the highest zero, each sample labelled by its own bit, at the best phase within half a UI of the latency. A wrong bit therefore closes the eye instead of reading as a small height. The ``eye`` bench prints the height, the latency (169 ps at tt) and the correlation with the pattern.

For the receive chain the eye reduction also prints, when asked with ``--opening 1``, the horizontal opening: the span of phases around the best one, in UI, over which the inner height stays at or above half the swing, the swing being the mean one less the mean zero at the best phase. A closed eye prints an opening of zero and still fails on its height. Its tests take clean 40 ps edges, which open 380 ps of 400, the same at a 0.3 UI latency, one post-cursor that narrows it to 373.5 ps, a closed eye and an inverted one, on a 1 ps time grid, since the uneven grid of the other tests cuts the ramps' corners.

The ``sp`` reduction, asked with ``--pins 1``, prints the gain from the input pins to the load, vout over vin, with its upper and lower -3 dB points from the 100 MHz value. A block behind an on-chip termination, as the limiter is, is judged by it. Its tests take a known band-pass and a response with no lower corner in the sweep, which prints none and fails.

The time stamps must resolve a picosecond at 400 us. The eye bench sets ngspice's ``numdgt`` to 15, and a repeated time stamp fails the read.

Rollett K above 1 proves unconditional stability only together with a determinant of S under 1 in magnitude. The ``sp`` reduction therefore prints the largest |S11 S22 - S12 S21| from 10 MHz to 10 GHz as ``delta_max`` beside ``k_min``, and the row ``stability_delta`` of the project's own holds it under 1 in both ranges at every corner. It reads 0.34 to 0.37 (``signoff run signoff/ardband_amp.toml``), largest at 10 GHz where S11 approaches 0.83. Its tests include a network with K above 1 and a determinant of 1.96, which K alone would pass.

Limiting stage
--------------

The limiter sits behind the amplifier on chip. ``limiter_input`` terminates the amplifier's outputs in 100 ohm and AC-couples them into six ``limiter_cell`` instances in a row. ``limiter_buffer`` drives the port, and ``offset_loop`` senses the buffer's on-chip outputs and feeds a correcting current into the first cell's loads. ``limiter_bias`` biases every tail through ``vbn``. ``ardband_rx`` wires the amplifier into the limiter. The figures in this section are from ``signoff run signoff/ardband_rx.toml``, which simulates the limiter's leaves as schematics with estimated wire loads in ``spice/limiter.spice`` and the amplifier's leaves as extracted layouts, unless another run is named. Runs named scratch were design runs on copies that are not committed.

Gain cells
~~~~~~~~~~

Six cells of about 7.8 dB follow the plan's finding P3, since four cells of 10 to 12 dB would not reach 1.75 GHz. Each cell is a 30/0.15 um NMOS pair in 5 um fingers on a 150/0.5 um tail, with res_high_po loads of about 380 ohm. At tt the tail carries 1.31 mA, the pair runs at 21.8 uA/um with gm 7.5 mS and ro 2.3 kohm, and gm times RD in parallel with ro is about 2.45. A 2.5 x 2.5 um MIM from each input to its in-phase output cancels most of the pair's Miller capacitance on the previous cell's load. In a scratch run with stand-ins for the buffer and the loop it took six cells from 1.85 to 2.57 GHz at tt with no peaking. The limiter's bandwidth is 2.34 GHz at tt and 2.14 GHz at ss_hot, the lowest.

Gain over temperature
~~~~~~~~~~~~~~~~~~~~~

The cells' gain is meant to hold hot by their bias. ``limiter_bias`` is a beta multiplier of the limiter's own whose diode device is a 5/0.15 um NMOS finger at the cells' current density, with a res_high_po resistor like the cells' loads, so that the cells' gm follows one over that resistor and the gain is a ratio of two resistors. The limiter's gain from its pins (``signoff sim signoff/ardband_rx.toml lim_sp --corner ff_hot`` and ``--corner ss_hot`` with ``--at temp=-20,27,65,105``, both at 1.7 V with R and C high) is:

=========  ================  ================
temp (C)   ff, 1.7 V (dB)    ss, 1.7 V (dB)
=========  ================  ================
-20        54.26             49.09
27         51.82             50.25
65         48.22             51.00
105        45.83             51.63
=========  ================  ================

At ss the gain rises 2.5 dB from -20 to 105 C, and at ff it falls 8.4 dB, about 1.2 dB for each of the seven stages. The bias does not yet hold the gain hot at ff as the plan asks. An operating point at ff, 1.7 V (scratch, schematic) shows the tail rising from 0.93 to 1.39 mA between -20 and 105 C while the pair's gm falls from 7.44 to 6.62 mS and its gds rises from 0.54 to 0.62 mS, so the L = 0.15 um diode of the core follows the pairs' gm only to within about 1 dB a cell. ``lim_gain`` still holds with 5.8 dB to spare at ff_hot. The receiver's corner release takes this up, and ``signoff/pending`` says so.

Input coupling
~~~~~~~~~~~~~~

The amplifier's outputs rest at 0.40 to 0.82 V over the corners, too low for the cells' pair and tail, so the limiter's input is AC-coupled on chip. Four 400 ohm res_high_po units in parallel terminate the pins in 100 ohm differentially and carry no DC. One 30 x 30 um MIM of 1.8 pF a side couples each pin to the first cell, whose gates return through 400 kohm a side (four 106 um segments of 0.35 um res_high_po) to a level replica, ten cell loads in series on a twentieth of a tail. The first cell then rests at 1.51 V at tt, where the others rest at 1.55 V. The coupling's corner is 0.22 MHz nominal, and the 400 kohm carry no DC, so their mismatch adds no offset.

Offset loop
~~~~~~~~~~~

The loop is a balanced RC integrator, 0.9 Mohm of res_high_po and 5.4 pF of MIM a side, around a 40/8 um NMOS pair in weak inversion on about 17 uA with an lvt PMOS mirror. Its output drives one gate of a 4/0.15 um feedback pair through a 100 kohm and 0.45 pF low-pass, against a diode reference on the other gate. The pair has 3.7 kohm between its sources and 100 uA tails, and its drains sink from the first cell's outputs, which sets the loop's sign. The integrator's resistors and capacitors carry no DC, so only the 40/8 um pair and the lvt mirror set the loop's own offset. The loop's gain times its filter's corner sets the lower -3 dB frequency with the input coupling. ``lim_lf`` reads 0.50 MHz at tt, 0.26 MHz at ff_hot and 0.90 MHz at ff_cold, where the chain's gain is highest. Above about 2 MHz the integrator's capacitor feeds its input through to its output, and S21 of the limiter rises 1.4 dB above its 100 MHz value near 3 MHz at tt (``sp_curves.txt`` of the ``lim_sp`` run). No row bounds it. A limited signal does not see it, and the receiver's corner release is to bring it down.

The loop's own offset reaches the output whole, while it returns the cells' offsets divided by its gain, so the output offsets of ``lim_offset`` bound it. Over 16 samples at tt they lie from 0.001 to 1.13 mV. Nominal, the output reads 0.25 to 0.40 mV at the five corners (``lim_offset_nominal``), a systematic offset of the loop's one-sided integrator and reference. From a supply ramp of 10 us the output comes within 5 mV of its final offset 29 to 34 us after the ramp at the five corners, bias start included (``settle_us`` of the ``lim_dc`` bench). The correction range is 100 uA a side, about 80 mV at the first cell's output.

Output buffer
~~~~~~~~~~~~~

A 24/0.15 um pre-driver on 1.65 mA with 260 ohm loads keeps the last cell's load near 38 fF a side. It drives an 80/0.15 um output pair on a 7.5 mA tail. PMOS load sources carry 2.2 mA a side, so that RD can be 385 ohm at a 1.13 V output level, and the port sees about 44 ohm. The limited swing at the port reads 602 mVpp at tt and 440 to 704 mVpp at the other corners, lowest at ss_cold, where the constant-gm core's current is 28 % under tt. The output is not back-terminated, and a scratch run of the buffer alone read 3.5 dB of return loss at 1 GHz.

Bias and power-down
~~~~~~~~~~~~~~~~~~~

``limiter_bias`` is a K = 4 beta multiplier with a 790 ohm res_high_po, lvt self-cascodes on both core devices, which cut its current's movement from 1.7 to 1.9 V from 13 to 7 %, and an lvt PMOS mirror of 96/1 um. Its start-up compares a quarter copy of the core current with a weak sink on ``gate_p`` and injects only while the core is dead, so no node holds a decision. A high ``pd`` clamps both core gates and ``vbn``, which turns off every tail of the limiter, and opens a PMOS header over the buffer's RD, so that RD does not charge the port's coupling capacitor through a power-down. In scratch runs of the bias alone on its schematic it started from 1 us and 10 ms ramps and after dips to 0 and 0.3 V for 20 us and 1 ms at the five corners, and brought ``vbn`` back within 1 dB in 87 to 172 ns after ``pd`` fell. The chain powered down draws 0.089 uA at tt, of which the limiter draws 0.008 uA, and 22 uA at ff_hot, where the amplifier's header leakage gives 19 uA (``chain_pd_idd_ua`` and ``pd_idd_ua`` of the ``lim_dc`` bench, read over the last 10 us of 90 us in ``pd``). The chain's wake is not yet a row.

Operating point at tt
~~~~~~~~~~~~~~~~~~~~~

From an operating point of the limiter alone on its schematics (scratch).

==================================  ===========
quantity                            value
==================================  ===========
limiter supply current              17.7 mA
limiter power (``lim_power``)       31.9 mW
``vbn``                             0.80 V
bias core current                   117 uA
cell tail                           1.31 mA
cell output level (cell 3)          1.55 V
cell tail node (cell 3)             0.65 V
pair Vdsat, tail Vdsat              0.11 V, 0.16 V
first cell's input level            1.51 V
buffer pre-driver tail              1.65 mA
buffer output tail                  7.5 mA
buffer output level                 1.13 V
loop integrator output              1.09 V
==================================  ===========

The ``rx_eye`` bench drives the whole chain in the high range with 2.5 Gb/s PRBS7 at 5 mVpp of EMF and opens 0.88 to 0.92 UI at half the swing over the five corners, and ``rx_overload`` at 800 mVpp in the low range 0.91 to 0.94 UI. The bench limits the step to 1 us over its 400 us ramp and forces 20 ps steps over the data, for the reason below.

Design failures
---------------

**Bias spread over mismatch.** The first cut's bias core (10/0.5 and 40/0.5 um NMOS, a 40/0.5 um PMOS mirror, a 20/0.5 um ``vbn`` diode) gave the ``vbn`` diode current a sigma of 5.5 % at ss_cold, and the low range's gain followed it one for one. Four of 16 samples at ff_cold read above 9 dB. The core, the mirror and the diode were enlarged as in the bias section, and the sigma is now 1.3 %.

**Weak-inversion core.** The first resized core ran its NMOS at 1.25 uA/um and L = 0.5 um with K = 8, which gives a current proportional to absolute temperature. Its matching was good, but the pairs, which run in moderate inversion, lost gm at high temperature. The high range fell 0.95 dB from -20 to 105 C at tt, and at ff, res low, 1.7 V, 105 C the low range read 5.32 dB, under its 5.5 dB limit (``make crossings``). The core now runs at the pairs' inversion level (40/2 and 160/2 um, K = 4), the high range moves 0.46 dB over temperature at tt, and that crossing reads 6.07 dB.

**Eye blind to the data.** The first eye reduction split each phase's samples at their mean, so an inverted output or a clock pattern read as an open eye. It now correlates with the known pattern, as the measurement section says. Its tests cover a known height and latency, a 1.5 UI late output, an inverted copy, a 1.25 GHz clock, wrong bits and a truncated table.

**Eye bench run time.** On the extracted leaves the ``eye`` bench took 10 minutes a corner. ngspice limits the step to a fiftieth of the saved window when no limit is given, which held the 400 us ramp to 3 ns steps. The bench now gives a 1 us limit, which the PWL breakpoints and the truncation error override during the data, and runs in about 30 s with the same waveform (15.76 dB in both runs of a scratch copy).

**Start-up probe after extraction.** The ``startup`` bench read the injector's current by its device name, which the extracted netlist does not keep. It now reads the injector's gate node, labelled ``start`` in the drawing, and reads the current only when ``injector=1`` is given on the schematic.

**Start-up fault after drawing.** Once the bias block was simulated from its layout, a patch to its schematic alone no longer reached the simulation. The planted fault now makes the same slip in the schematic and in the drawing, so that LVS still matches and the ``startup`` row fails (0.04 to 0.07 mA at all five corners).

**Layout slips met while drawing.** Every wire came out at twice its coordinates until ``snap internal`` was set after loading the cell, because ``box values`` takes lambda by default. Setting ``units microns`` before the generators ran made them draw devices a few nm in size. Magic does not count a subcell's met1 as a via's surround, which gave 520 via.5a errors in the input stage, so every via in the parent now has its own metal grown around it. A Tcl loop variable at global scope overwrote a row coordinate, which disconnected a pair row and shorted in_n to out_p in LVS. The first input-stage extraction read 221 fF at d1, because every bus crossed the full-height met1 strips of the other nets, and the strips were cut back to their own bus (149 fF). Wide-metal spacing (0.28 um beside rails wider than 3 um), MIM bottom-plate spacing (1.34 um to other met3), resistor-marker spacing (0.84 um) and diffusion-contact spacing where a new tap overlapped an old one (licon.2) each cost a pass of DRC.

**Gate resistance after the capacitance pass.** The capacitance pass first narrowed the pair's gate buses to 1.2 um, which raised the gate resistance to about 5.15 ohm a side, over the 5 ohm limit. The buses were widened to 1.6 um by moving their inner edges (4.98 ohm, 6 fF more at each input). Widening the input trunks back to 2 um as well put their vias on the substrate ring and shorted in_p to vss in LVS, so the trunks stayed at 1.2 um.

**Noise figure of the first input pair.** The first cut had a 270 um input pair at 3.2 mA (gm/Id 13.5) and Rf of 250 ohm. It read NF 6.0 dB at tt in a scratch ac and .noise run, over the 5 dB target. The input pair gave 57 % of the output noise, and its flicker noise was still about a quarter of its noise at 500 MHz. The pair was widened to 540 um at the same current (gm/Id 16.5), which lowers both parts. The first cut then read NF 4.67 dB at tt on its schematic.

**Input match after widening.** Widening the pair raised gm and pulled Rin below 50 ohm, so S11 rose to -24 dB at 10 MHz (scratch run with a 400 um pair). Rf was raised to 310 ohm, which restores the match and also lowers the noise of Rf.

**Low range at ff_cold.** With the range resistor centred on tt (4 segments of 180 ohm a side), the low range read 7.5 dB at tt but 9.18 dB at ff_cold (``signoff sim`` of ``sp`` at ff_cold), over the 9 dB limit. The high range spreads from 16.4 to 18.0 dB over the corners, so the low range must sit below the middle of its window at tt. The segments were shortened to 162 ohm, and the first cut read 7.10 dB at tt and 8.78 dB at ff_cold. The present length is in the range resistor section.

**Bias PMOS length.** The first bias core used PMOS of L = 1 um. Their Vsg of 1.24 V left ``gate_p`` too low for the K side at ss, 1.7 V, -20 C. The first cut used L = 0.5 um at 1.25 uA/um. The present mirror is 120/3 um at a density low enough that its Vsg still leaves xcore_nk about 0.3 V at that corner.

**First start-up latch.** The first latch had no capacitors to set its state. Its sense mirror released it early in the ramp, while ``gate_p`` was still near 0 V, and the core stayed dead at tt, -20 C. A plain diode from ``gate_p`` to ``gate_n`` then started every corner, but at ss_cold only at 1.61 V, because the PMOS gate capacitance drags ``gate_p`` up with the ramp. The latch that followed set its start state with two small MIM plates, until a supply dip showed that nothing re-armed it (Start-up dead after a supply dip).

**Latch stuck on a fast ramp.** With a narrower sense device (4 um) and a shorter hold device (8 um), a 1 us ramp at ss_cold left the latch half released, with 3.1 uA still in the injector and the core 17 % high. The sense device was widened to half the core current and the hold device lengthened to 16 um. The bias then starts on both ramps at all four corners.

**The start-up fault.** With the injector simply removed, the core still starts by itself at tt, ss_hot and ff_cold, from leakage once the supply stops moving, and stays dead only at ss_cold. A fault that removes the branch would therefore be caught at one corner only. The planted fault wires the injector's drain to vss instead of vdd, a slip that both disables the branch and clamps ``gate_n``. With the present start-up the old path from the drain down to the ring would cross the ``start`` bar, so the patch now cuts the foot off the vdd spine and takes that foot to the vss rail. The ``startup`` row then reads 0.03 to 0.07 mA at all five corners (0.04 to 0.07 mA in the release before).

**Start-up dead after a supply dip.** The release before this one started the core with a latch whose state two MIM plates set at a discharged power-up, and nothing set it again. On its extracted leaves the ``restart`` bench at tt read 0.30 mA 150 us after vdd fell to 0 V for 20 us and came back in 1 us, against 21.3 mA before the dip. As the review found (R10), ``sense`` keeps its charge through the dip and the return couples it above the inverter's threshold, so ``start`` stays low and the core keeps its zero-current state. xstart3's gate was moved from ``start`` to ``vbp``, both plates were removed, and the ``restart`` bench and row were added (Start-up and restart).

**Hold device on vdd.** The first repair tied xstart3's gate to vdd. On the schematic it restarted at every corner, but with the core running it drew 5.74 uA at ff_cold (the ``restart`` bench on a scratch copy that saved the device's current), over the 5 uA that the start-up may draw. Two such devices in series would have drawn 2.9 uA, but needed a second 16 um device where the drawn start-up has no room. With the gate on ``vbp`` the branch draws 0.14 uA at worst.

**Wake from a power-down held since power-up.** With ``pd`` high through the supply ramp, nothing charged the coupling capacitors, since ``pd`` had opened every path from vdd to the pins. Released 200 us after the ramp, the output stayed 16 to 17 dB under its settled amplitude 3 us later at every corner (``wake`` bench, schematic, ``--at sleep=1n``), because the input network alone needs several of its 61 us time constants to bring the inputs up. The input keepers were added, and the same case now wakes within 0.6 us.

**Output pins lifted by leakage.** A 100 ms power-down at ff_hot left the output pins at 1.28 V and the inputs at 1.58 V, and the amplifier did not wake within 3 us (``wake`` bench, schematic, ``--at hold=100m``). The driver's header leaks a few uA at 105 C into the followers' drains, and the followers, whose gates RD holds at vdd, pass it into the output capacitors. The drain clamp now takes that leakage to vss, and the outputs fall to vss instead. The same run then wakes in 0.35 us with the inputs still at 1.58 V, and ``pd_idd`` at ff_hot rose from 12 to 19 uA.

**A final value that was not final.** The first ``wake`` bench took the final amplitude from the last 0.5 us of a 3 us window. An amplifier still recovering over the input network's 61 us then read as settled, and the case above read a wake of 0.26 us at ff_cold while 16 dB under its gain. The tone now comes in a second burst 300 us after the wake, and the wake is read against that amplitude.

**Reading the wake.** A pulse source whose width is zero set no breakpoints, so the first forced steps were not forced. ``meas`` windows given through ``$&`` keep six digits, which is 10 ns at 10 ms into a run, and ``meas integ`` over a window of fewer than two points gave nan. The bench now forces steps with a pulse source of a given count over each burst, integrates once with ``integ`` and finds each period's edges on the time axis. A step forced every 4 ns gives the same wake as every 1 ns at tt and a gain 0.004 dB lower.

**Layout slips in the power-down devices.** The L = 0.15 um devices have met1 strips 0.23 um wide, narrower than a via1, which gave 320 via errors on the driver's header until each via got its own 0.26 um met1. The unused bottom gate contacts of the bias block's small devices failed met1 minimum area and were not drawn, which moved the generator's origin and brought a source stub 0.14 um from a gate contact. A via3 area of 0.3 um drew no cut, which left ``inject`` open in LVS. The input header's straps first stopped short of its end fingers, so LVS saw the header in pieces, and its gate bar sat 0.165 um from the wide vdd rail, under the 0.28 um that wide met1 needs. The first junction areas of the headers assumed 0.29 um diffusion strips, where the generator draws 0.33 um at L = 0.15 um, and were taken from the extraction.

**Bench faults.** The noise plot's name in the ``sp`` bench depends on the analyses before it, so a fixed name failed. The bench now steps back from the integrated-noise plot to the spectrum. ngspice's ``if`` compares vectors, not strings, so the ``loop`` bench switches the source in after each case instead of testing the case's name.

**Supply power over temperature.** The ``make datasheet`` sweep of the ``power`` bench at tt read 34.7 mW at -20 C, 38.7 mW at 27 C and 45.1 mW at 105 C in the drawn release. The 45 mW limit applies at tt and 27 C only, so no row failed, but the margin was gone at the hot end. The present design reads 34.4, 38.3 and 44.5 mW.

**Gain over temperature at ff.** The same sweep of ``sp`` at ff, 1.9 V, R and C low read 18.05, 17.09 and 15.93 dB in the high range at -20, 27 and 105 C, against 16.91 to 16.45 dB at tt. At ff, 1.7 V, 105 C with R and C high, the corner ff_hot that the locked limits then gained, the low range read 5.67 dB on the extracted leaves and 5.4995 dB at its worst of 16 samples, under its 5.5 dB limit. The cause was the 0.15 um length of the gain pair and the followers, whose gm fell by a fifth from -20 to 105 C at ff while the bias core held its own (Gain over temperature). Both moved to L = 0.18 um and the gain pair was degenerated. The low range now reads 6.76 to 7.05 dB over the samples at ff_hot.

**Pad capacitance in the fit.** The first model fit took the output pad as 200 pF instead of 200 fF. The divided S21 then rose by 30 dB across the band, and the fit returned a zero at 30 MHz with an error of 0.6 dB. The constant was corrected, and the fit's tests now build their data from known ports, so a wrong bench constant shows up as a port that is not recovered.

**Minimum-phase fit.** With the zero held in the left half-plane, fitting magnitude and phase with equal weight left 0.40 dB of S21 error at tt in the high range, because the fit traded the low-frequency gain against the phase near 2 GHz. Fitting magnitude alone brought the error to 0.04 dB but left 10 degrees of phase error at 1 GHz. The fit now tries the zero in both half-planes, and the right half-plane zero follows both (0.09 dB, 2 degrees at 1 GHz).

**Compression run time.** The first compression deck stepped at 10 ps over 60 ns for each of 21 levels, which took 17 minutes at tt on the extracted leaves. A 200 ps step over 30 ns (one period to settle, two to read) takes about 40 s and moves the 1 dB point by 0.01 dB. The model bench then runs in about 55 s a corner.

**Eye time stamps through the model.** The model takes sub-picosecond steps on the PRBS edges, and ngspice's default of nine digits in ``wrdata`` wrote two equal time stamps at 400 us, which the eye reduction refused. The eye bench now sets ``numdgt`` to 15.

**Finding a slip that the model cannot follow.** The model is fitted at each corner from the very circuit it is compared with, so a slip that only moves a pole, a gain or a port is followed and does not fail the row. Scratch runs of ``sp`` on the schematic at tt, high range, with the fit's S21 error read from each, left these slips within the 0.5 dB limit or too close to it: a 22 x 22 um MIM from each follower source to vss (0.10 dB), a 30 x 30 um one (0.15 dB), a 22 x 22 um MIM across each Rf (0.19 dB), a 30 x 30 um MIM in series with one of the two Rf segments a side (0.35 dB) or a 10 x 10 um one (0.08 dB), one 30 x 30 um MIM on one side of d1 (0.32 dB) or of d2 (0.40 dB), two on out_p (0.02 dB), two on one follower source (0.09 dB), two on one side of d2 (0.58 dB) and two on one side of d1 (0.69 dB, 0.80 dB in the low range). A MIM in series with one, two or three of the four back-termination segments a side read 0.38, 0.77 and 2.05 dB, but needs a new device in the driver's drawing. Four MIMs from d1_p to vss, a decoupling slip at the top level, load one side of the input stage only, so the two sides roll off apart and the differential response gets a shelf that two poles and a zero cannot follow. On the extracted leaves of that release the row then read 1.04 to 1.27 dB at its four corners, and this is the planted model fault. With the degenerated gain stage and the model's pole pair it reads 0.88 to 1.13 dB at the five corners (``signoff run``).

**Real poles after the degeneration capacitor.** The degeneration capacitor's zero cancels the d2 pole, so S21 stays flat further out and then falls faster, and in the low range it rises up to 0.65 dB near 1 GHz. The model's two real poles met at the limit of the real form, and model_s21 read 0.39 to 0.88 dB over the five corners (``signoff run``). The poles are now a pair with a quality factor, which the specification's two poles allow, fitted up to twice the bandwidth and reweighted towards the largest error below 1 GHz. The row reads 0.18 to 0.31 dB. A fit that stopped at the -3 dB point read 0.15 to 0.24 dB, but fell up to 3.8 dB under the transistors above the band, and was not kept.

**Implicit equations in the model.** With a coefficient outside ``ddt``, OpenVAF turns a capacitor or a pole into an implicit equation. The first common-mode input in that form stalled the model's compression run on too small a time step, and the first pole pair stalled the eye's supply ramp at ff_hot in the low range. Every coefficient now goes under its ``ddt`` as a charge, and a model test runs the eye deck through a parameter set that stalled the old form.

**Kit path in an empty environment.** Run with only PATH set, ``.ci/run`` failed at the first layout, because batch Magic's startup file finds the kit through ``PDK_ROOT`` and the Makefile set that variable for itself only. The Makefile now exports it.

**Fitted parameters as a rebuilt view.** The committed parameter files were first listed as a view that the signoff run rebuilds and compares. On a clean clone that check failed, because it runs before the ``model`` bench that writes the files. The entry was removed, so the run fits afresh and does not read the committed set, and ``make parameters`` renews it.

**Low-range compression against the plan.** The plan expected the gain pair's tail to set the low range's P1dB near -13 dBm. The release before this one read -18.5 dBm at tt and named the input stage as the limit, because the total P1dB fell at the same input level in both ranges. The stage-by-stage run showed the gain pair compressing first (Compression stage by stage), at about 0.19 V peak differential across its gates, and the text was corrected. The degenerated pair now gives -14.1 dBm at tt.

**Scratch copies on the wrong resistor model.** The scratch copies of the gain stage first drew RD and Rs as the kit's generic res_high_po with a width, where the schematics use the fixed-width names that Magic extracts. The two models differ in their corner and temperature terms. With the degenerated design the generic copy moved 0.54 dB over temperature at ss, 1.7 V and spread the high range over 2.2 dB across the corners, where the fixed-width schematic moves 0.09 dB and spreads 1.4 dB. The attempts' relative figures stand, but every figure of the chosen design was taken again from the schematics with the fixed-width names and from the extraction.

**Drain metal cut back on the gain pair.** Cutting each drain strip's met1 back to its own bus saved about 10 fF a side at d2 and about 19 MHz at ss_hot, but then up to 0.2 mA a strip at ff_cold runs along a 0.17 um li strip for up to 5.6 um. The kit gives no current limit for li1, so the drain metal stays full length.

**Layout slips in the redrawn gain stage and driver.** The 0.18 um pair first kept the gate-strap poly edges of a 0.15 um device, which were set from half the length. The generator's finger pitch is 0.48 um at both lengths, so only the straps had to follow the length. The wider followers brought the driver's vdd met3 bar 0.36 um from the top's vdd drop, under the 0.4 um that met3 wider than 3 um needs even to the same net in another cell (12 Magic and one KLayout error), and the drop was moved. A global Tcl name for the followers' gate straps also named the resistor heads further down the script and was renamed before it did harm. With split tails an A unit and a B unit of the pair could no longer share a source strip, which would have shorted tail_p to tail_n, so each run of like units became its own device. A via4 drawn over a MIM's top plate cut the generator's own contact array (six Magic errors), and the via4 now sit on met4 tabs in the array's gap. A via2's grown met2 overhung its run by 0.01 um, 0.11 um from the inverter's drain (met2.2 in both decks).

**Limiter gain on its own bias.** The cells were first sized on an ideal 1.5 mA tail. The limiter's own bias, tuned on a replica whose tail had 15 um fingers, gave 1.31 mA at tt in the cells' 5 um fingers, and the chain read 40.3 dB at tt in a scratch run with stand-ins for the buffer and the loop, at the row's limit. RD went from 348 to 380 ohm (``l`` 5.0 to 5.6 um), and the level replica followed.

**Loop out of range on one sample.** With 50 uA tails on the feedback pair, the correction range was about 40 mV at the first cell's output. Sample 14 of ``lim_offset`` on the extracted amplifier read -294 mV, with the integrator's output at 0.36 V against its rail, while the same sample on the schematic read -0.44 mV, because the mismatch draws follow the netlist. The tails went to 100 uA and the degeneration from 1.5 to 3 kohm, which keeps the loop's gain. Sample 14 then read -0.01 mV.

**Power-down current into the port.** The first ``lim_dc`` run read 449 uA 80 us into ``pd``. With its tail off, the buffer's RD charged the port's 100 nF towards vdd through about 550 ohm, a time constant of 55 us, and the output would have had to come back on waking. A 200/0.15 um PMOS header over both RD, off in ``pd``, leaves the output floating on the capacitor's charge. The limiter then draws 0.008 uA in ``pd`` at tt.

**Swing at ss_cold.** ``lim_swing`` read 337 mVpp at ss_cold against at least 400, with 463 mVpp at tt. The buffer's tail follows the constant-gm core, whose current is 28 % lower at ss_cold. The tail went from 620 to 840 um (6.2 to 7.5 mA at tt), the load sources' reference with it, RD from 500 to 385 ohm to keep the output level, and the output pair from 60 to 80 um, where 60 um read 411 mVpp at ss_cold. The swing now lies from 440 to 704 mVpp over the five corners, and the power at tt rose from 28.3 to 31.9 mW.

**Lower corner at ff_cold.** The larger buffer raised the chain's gain 1.5 dB, and with it the loop's gain, so ``lim_lf`` read 0.98 MHz at ff_cold against at most 1 MHz. The feedback pair's degeneration went from 3 to 3.7 kohm, and ff_cold reads 0.90 MHz.

**Limiter benches on a singular operating point.** ``lim_sp`` at ff, 1.7 V, -20 C read -27.8 dB. The limiter's input pins have no DC path behind the port's 100 nF, the operating point was singular at that node, and ngspice's transient fallback ended in a state with both outputs near 0.35 V, which a transient from it leaves within 200 us. Each limiter bench now puts 1 Gohm across the port's coupling capacitors and refuses an operating point whose outputs rest under 0.8 V or more than 50 mV apart. The point then reads 54.3 dB. ``lim_dc`` starts from all nodes at zero with ``uic``, since its operating point at zero supply had also fallen back to a transient in three samples.

**First cuts of the limiter's blocks.** Each block met failures on its own scratch bench before the chain was joined.

- Bias. With all supplies at zero its operating point was singular at ss until the start-up's sink went from L = 20 to 8 um. A plain PMOS mirror needed 1.43 V of Vsg at ss, put the K device in triode and ran away to a 2.1 mA tail, so the mirror is lvt. Core fingers of 3 um against the pairs' 5 um shifted the threshold by about 40 mV and broke the tracking of gm with temperature. The K device's drain followed vdd, and its drain-induced barrier lowering moved the current 13 % from 1.7 to 1.9 V until the self-cascodes were added.
- Buffer. The first cut read -1.46 dB into the port. Larger devices raised the gain but left the pre-driver's node, about 90 fF, as the bandwidth limit. A plain 200 ohm RD capped the swing near 512 mVpp, which the PMOS load sources lift. Their drains cut the bandwidth to 5.55 GHz until 0.2 mA moved from the output tail to the pre-driver.
- Loop. A symmetric transconductor with a 1 to 20 current division had an offset sigma of 2.4 mV from its small lvt mirror units, so the filter became an RC integrator whose passives carry no DC. An lvt cascode on the integrator's pair latched at power-up with its inputs 0.3 V apart, so the pair is L = 8 um instead. A node named ``null`` is ground to ngspice and tied the integrator's output down until it was renamed ``nulled``. The integrator's capacitor fed the input through above 2 MHz and raised the gain 1.6 dB near 5 MHz, which the nulling resistor and the low-pass ahead of the feedback pair bring to about 0.9 dB.

**Measure of a differential node.** ngspice's ``meas`` takes no ``v(a,b)``, and the first ``lim_dc`` and ``lim_swing`` runs stopped on it. The benches form the difference with ``let`` first.

**Receive eye on ngspice's own steps.** The first ``rx_eye`` runs took ngspice's own steps over the data, as the amplifier's eye bench does, and read an opening of 0.81 UI at tt. The limiter's edges are much sharper than the amplifier's, and the steps smeared them. With forced steps from a pulse source on a dummy node (``signoff sim`` of scratch copies at tt) the opening read 0.91 UI with 10 ps steps, and 0.89 UI with 20 ps or 40 ps, one phase of 1/64 UI less. The bench now forces 20 ps steps, and a run at tt takes about 4 minutes in place of 40 s.

