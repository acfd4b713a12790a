Design review
=============

The plan was reviewed before any design work, by reviewers who worked concrete cases through it by hand. A second reading of the plan and the specification added two cases. Each finding below is stated in the project's terms, with its severity, the fix, and the test or run that covers it now. Figures in rows 1 to 14 are from the first cut's schematics, those in rows 15 to 22 from the extracted leaves of that release, and those in rows R5 to R10 from the present design's extracted leaves, each from ``signoff run signoff/ardband_amp.toml`` unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 1
     - An input pair of 60 um cannot give 40 mS at 3 mA, so Rin is 100 ohm and S11 -9.5 dB.
     - blocker
     - Pair sized from the gm/Id sweep (540 um at gm/Id 16.5, 54 mS).
     - ``sp`` rows s11 and s21_hi at tt (-26.5 dB, 16.5 dB). Sweep in the design notes.
   * - 2
     - Loads counted with ro infinite overstate the gain.
     - blocker
     - RL' and RD' include ro. Measured gm*ro is 17 at 0.15 um and 34 at 0.18 um.
     - ``sp`` row s21_hi at every corner (16.4 to 18.0 dB).
   * - 3
     - d2 carries the gain pair, the follower, the switch arm and wiring, which threatens the bandwidth and group delay at ss.
     - serious
     - d2 held to 0.29 pF on 121 ohm, switch of 100 um at mid resistor, 15 % bandwidth margin at ss.
     - ``sp`` rows bw_hi, bw_lo and gd_hi at every corner (1.80 and 2.22 GHz, 13.7 ps at ss_hot).
   * - 4
     - A range resistor of 1.6 RD gives only a 5 dB step, so the low range reads 10 dB.
     - blocker
     - Rsw + Ron about RD', a 9.4 dB step, with a 100 um switch.
     - ``sp`` row s21_lo at every corner (7.05 to 8.78 dB).
   * - 5
     - The step is a resistor ratio, so the low range inherits every loss of the high range.
     - serious
     - High-range spread held to 1.6 dB over the corners, and Rsw centred on the measured spread.
     - ``sp`` rows s21_hi and s21_lo at every corner. S21 from -20 to 105 C at tt recorded in the design notes (0.36 dB).
   * - 6
     - With a matched 50 ohm source the input loop gain stays below 1, so a loop bench there finds no crossover.
     - blocker
     - Phase margin measured with the input open. The 50 ohm case's peak loop gain is printed beside it.
     - ``loop`` row loop_pm at every corner and range (75.7 to 78.0 deg), peak loop gain with 50 ohm -1.3 dB at tt. Reduction test of a loop with no crossing.
   * - 7
     - Transients start with empty 100 nF capacitors, so an early reading hides a dead bias.
     - blocker
     - Every current, level and eye is read at least 300 us after the ramp.
     - ``startup`` row at every corner, the start-up fault failing it at all five corners, ``power`` row.
   * - 8
     - Headroom at ff, 1.7 V, 105 C, res low leaves the input tail no room with a 0.7 V RL drop.
     - serious
     - RL drop 0.50 V at tt through a PMOS bleed from ``vbp``. Tails saturate at 0.13 V.
     - Crossing run of the ``dc`` bench at ff, res low, 1.7 V, 105 C: input tail 0.35 V. Recorded in the design notes.
   * - 9
     - A 100 mVpp eye limits in the gain pair and misses the function row at ss_cold.
     - serious
     - The eye runs at 40 mVpp differential EMF. The 100 mVpp case is a make target through the model.
     - ``eye`` rows function_tt and function (16.2 to 17.8 dB). The 100 mVpp case is not yet run, because the model is not built.
   * - 10
     - An eye normalised to the pin swing moves with Rin.
     - minor
     - The height is divided by half the EMF.
     - ``eye`` rows, and the eye reduction's tests.
   * - 11
     - Re-matching with Rf near 175 ohm raises NF at ss_hot to about 7 dB.
     - serious
     - Rf is 310 ohm.
     - ``sp`` row nf_hi at every corner (3.9 to 5.8 dB).
   * - 12
     - The low-range output P1dB is set by the gain pair's tail, about -13 dBm, not 0 dBm.
     - minor
     - The plan states about -13 dBm and the stretch row stays printed.
     - ``model`` row p1db_lo (stretch). Not yet run, because the model is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - case
     - severity
     - outcome
     - test or run
   * - 13
     - With gm*ro of 5 to 10, the gain stage cannot reach 14 dB at its load drop, so S21 misses 13 dB without a gain-stage bleed.
     - blocker if true
     - Did not hold. The gain pair's gm*ro is 17 (ro 710 ohm), RD' is 120 ohm with a 0.28 V drop, and d2 rests at 1.52 V. The gain stage needs no bleed and keeps its ports.
     - ``sp`` row s21_hi at every corner (16.4 to 18.0 dB), and the crossings (at least 15.2 dB).
   * - 14
     - At ss, res low, 1.7 V, 105 C the IR drops grow 1.6 times, d2 falls near 1.05 V, and the range switch barely conducts.
     - serious if true
     - Did not hold. The RL drop grows from 0.50 to 0.58 V, every tail and sink keeps 0.27 V or more, and d2 stays at 1.36 V. The crossing is kept as a corner of the crossings configuration, with its supply and temperature.
     - ``make crossings`` (``sp`` in both ranges: 15.97 and 7.27 dB) and the ``dc`` bench at that crossing, recorded in the design notes.

Review of the first cut
-----------------------

The landed first cut was run from a clean clone and its netlists and data were read. Four repairs came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 15
     - The bias core's mismatch moves every gain together. At ss_cold in the low range the ``vbn`` diode current spans 64.9 to 78.0 uA over 16 samples (sigma 5.5 %), S21 follows it from 5.75 to 7.73 dB, and four samples at ff_cold read above 9 dB.
     - blocker
     - Core NMOS 40/2 and 160/2 um, PMOS mirror 120/3 um, ``vbn`` diode 40/0.5 um at 200 uA. The diode current's sigma is now 1.3 %. The range resistor was re-centred (1.09 um segments).
     - Row s21_lo_mismatch (ss_cold 6.48 to 6.96 dB, ff_cold 7.98 to 8.43 dB, extracted leaves), s21_hi_mismatch, and ``make bias`` for the currents, recorded in the design notes.
   * - 16
     - The eye reduction splits each phase at its mean, so an inverted output or a 1.25 GHz clock reads as an open eye.
     - serious
     - The reduction correlates with the known PRBS7 bits, fails on reversed polarity or weak correlation, and takes the inner height from the ones and the zeros at the best phase.
     - ``tests/eye.test``: known height and latency, 1.5 and 2.5 UI late, inverted copy, clock pattern, wrong bits, truncated and garbled tables. Rows function_tt and function.
   * - 17
     - ``make crossings`` runs only ``sp``, so start-up and loop stability at the crossings and on very slow or fast ramps are not shown.
     - serious
     - ``make crossings`` runs ``sp``, ``startup`` and ``loop`` at every crossing, and ``startup`` with 10 ms and 1 us ramps at ss_cold and at ff, res low, 1.7 V, 105 C. The run found the low range at 5.32 dB at ff, res low, 1.7 V, 105 C with a weak-inversion bias core, and the core was moved to moderate inversion (6.07 dB).
     - ``make crossings``, recorded in the design notes, with the injector current from the ``*_injector`` corners of the crossings configuration.
   * - 18
     - A capacitance-only extraction cannot show the input pair's gate resistance. Fingers contacted at one end would put about 16 ohm in series with each 50 ohm source half and cost about 0.4 dB of NF at ss_hot.
     - serious
     - Every pair finger is contacted at both ends, with 60 fingers of 9 um. The drawing gives 4.8 ohm a side.
     - Estimate and its NF cost (0.21 dB at ss_hot, from ``sp`` on a scratch copy with 4.8 ohm added) in the design notes.

Review of the model
-------------------

The model and its bench were read against the extracted amplifier at every corner. The fit's agreement, from ``make parameters``, is below, as model less transistors.

.. include:: tables/model_fit.rst

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - 19
     - Two real poles and a left-half-plane zero cannot give the extracted amplifier's excess phase. Fitting magnitude and phase leaves 0.40 dB of S21 error at tt, and fitting magnitude alone leaves 10 degrees of phase error at 1 GHz.
     - serious
     - The fit tries the zero in both half-planes and keeps the better one. A right-half-plane zero follows both (0.10 dB at worst over the corners).
     - ``tests/fit.test`` recovers gain, poles and zero in either half-plane within 1 %. Row model_s21 at every corner.
   * - 20
     - The model is fitted from the circuit that it is compared with, so a slip that only moves a pole, a gain or a port is followed, and a fault aimed at the model row must change the response's shape. Of fifteen candidate slips tried on the schematic at tt, ten stayed under 0.5 dB.
     - serious
     - The planted fault wires four MIM decoupling units from d1_p to vss at the top level, which gives the differential response a shelf.
     - Fault ``decoupling_on_signal``, caught by row model_s21 at 1.04 to 1.27 dB at the four corners. ``tests/fit.test`` shows that a notch is reported by the fit's error.
   * - 21
     - The low range's output P1dB reads -20.1 to -17.8 dBm, not about -13 dBm as row 12 expected.
     - minor
     - None within the power budget at the time. Row R6 found which stage limits it.
     - Row p1db_lo (stretch) and ``make compression``.
   * - 22
     - A compression sweep at 10 ps steps took 17 minutes a range on the extracted leaves, which would have put the model bench far over its two minutes.
     - serious
     - 200 ps steps over one settling and two read periods, 0.01 dB from the fine run.
     - ``model`` bench, about 55 s a corner. ``tests/compression.test`` holds the reduction to 0.1 dB on a known tanh.

Review of the drawn amplifier
-----------------------------

The release with every view built was run from a clean clone, at points of the specification's ranges that CI did not run, and its netlists and operating points were read. The locked limits gained a fifth corner, ff_hot (ff, 1.7 V, 105 C, R and C high), with the low range's mismatch run there too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - R5
     - The gain falls with temperature at ff, from 18.05 to 15.93 dB in the high range between -20 and 105 C at 1.9 V with R and C low. At ff_hot the low range reads 5.67 dB nominal and 5.4995 dB at its worst sample. The 0.15 um gain pair and followers lose a fifth of their gm at ff while the L = 2 um bias core holds its own.
     - blocker
     - Gain pair and followers at L = 0.18 um, whose gm follows the core, and the gain pair degenerated by 29 ohm between split tails. The range resistor was centred again (67 ohm a side).
     - Locked corner ff_hot and row s21_lo_mismatch there (6.67 to 7.14 dB). ``make datasheet``'s temperature sweep at tt, ss and ff, at 1.7 and 1.9 V and at both resistor corners for ff, gives the movement of S21 in each range in the datasheet's temperature table, at most 0.26 dB against the 1 dB asked. The trace is in the design notes.
   * - R6
     - The datasheet, the notes and the pending list name the input stage as the compression limit. A stage-by-stage run shows the gain stage losing 0.9 dB and the input stage under 0.1 dB at the chain's P1dB.
     - serious
     - The texts were corrected. Three attempts at the 0 dBm stretch row, with the analysis of what it needs within 45 mW, are in the design notes. The degeneration that was kept moves the low range's P1dB at ss_cold from -20.1 to -15.8 dBm.
     - ``make stages`` at the five corners (the gain stage loses 0.80 to 0.93 dB, the input stage 0.12 to 0.14 dB). Row p1db_lo (stretch) and ``make compression``.
   * - R7
     - The model makes each input pin its differential resistance to a fixed level, so a common-mode drive sees a matched 47 ohm a side where the transistors present about 418 ohm.
     - serious
     - The model's input is a differential and a common-mode half circuit, each an R and a C per range, the common mode fitted from a common-mode drive of the transistors (``benches/common_mode.spice``).
     - The ``model`` bench prints ``cm_input_err_pct``, the common-mode input impedance's largest error from 10 MHz to 1 GHz (5.5 to 6.6 % over the corners, at 10 MHz, where one R and C cannot follow a step in the transistors' impedance), and the impedance at 10 MHz, 100 MHz and 1 GHz. ``tests/fit.test`` and ``tests/model.test`` recover and check the common-mode R and C.
   * - R8
     - The datasheet says about 16.5 dB "at every corner" and that the low range stays in its window "over the whole sweep", which no run covered at ff with R high when hot.
     - serious
     - Every sentence of the datasheet gives a measured range and names its run. The temperature sweep covers ff with R and C high at both supplies.
     - ``make datasheet``, whose tables are generated with their runs named in them.
   * - R9
     - Rollett K above 1 is unconditional stability only with the determinant of S under 1 in magnitude, which the reduction did not check.
     - minor
     - The ``sp`` reduction prints ``delta_max``, the largest |det S| to 10 GHz, and row ``stability_delta`` holds it under 1.
     - Row stability_delta in both ranges at every corner (0.34 to 0.37). ``tests/sp.test`` gives a network with K above 1 and a determinant of 1.96, which must read above 1.

Review of the temperature and headroom release
----------------------------------------------

The release with the degenerated gain stage was run from a clean clone, at points of the specification's ranges that CI did not run, and through supply dips that no bench had tried.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - R10
     - The amplifier stays off after a supply dip or a quick power cycle. On the whole extracted top, settled, then vdd at 0 V for 20 us with a 1 us return, the supply current reads 0.36 mA at tt and ss_cold and 0.31 mA at ff_cold, the same after 1 ms at 0 V, and at ss_cold a dip to 0.3 V is enough. The latch's ``sense`` keeps its charge through the dip and is coupled above its inverter's threshold on the return, so the injector never fires. Only the hot corners restart, by leakage.
     - blocker
     - The start-up decides from the core's own currents. xstart2's copy of the core current is compared with xstart3, whose gate is ``vbp``, so the injector is on whenever the core carries no current and off once it does, with at most 0.14 uA drawn once the core runs. The latch's two MIM plates were removed.
     - Row restart at every corner, over dips to 0 and 0.3 V, 20 us and 1 ms long, with 1 us and 1 ms returns (16.22 to 23.57 mA). Fault ``startup_one_shot`` restores the latch and fails the row at tt, ss_cold and ff_cold. ``make crossings`` runs the bench at the crossings.

Power-down as built against the plan review
-------------------------------------------

Findings P1 and P2 of the review of the power-down and limiter plan, with the fix as drawn and the runs that test it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - P1
     - Keepers of a few microamps cannot hold the pins while RL and Rf tie each input to vdd and RD lifts the followers into the output capacitors, and a 50 us power-down is shorter than the input network's 61 us time constant.
     - blocker
     - A shared 400/0.15 um PMOS header over the input stage's four RL segments and another in both followers' drains, off in pd, so that no DC path is left from vdd to the pins. Two 10/0.15 um keepers bring the inputs near their resting level when pd has been high since power-up, and a clamp on the followers' drains keeps the drivers' hot leakage out of the output capacitors. The wake bench holds pd for 300 us and reads pd_idd over its last 10 us.
     - Rows pd_idd (0.078 uA at tt) and wake (0.28 to 0.56 us) in ``signoff run``. The datasheet's mode table (``make integration``) wakes after 1 us, 50 us, 300 us and 10 ms in pd, after a range change in pd and from pd held since power-up. A 100 ms power-down at ff_hot on the schematic wakes in 0.35 us, where before the drain clamp it did not wake within 3 us.
   * - P2
     - A start-up armed during pd pushes its injector current into the clamped ``gate_n``, 0.2 to 0.3 mA for the whole power-down.
     - blocker
     - xstart6 in series with the injector, off in pd. The clamps of ``gate_p`` and ``vbp`` arm the stateless start-up by themselves, and the falling edge of pd opens the clamps and lets xstart1 start the core.
     - Row pd_idd as above. Fault ``startup_one_shot`` as one_shot_after_pd, a latch that pd clamps but leaves set, gives no wake at any of the five corners (``signoff run``, 0.03 to 0.06 mA and the output 99 to 102 dB under its working amplitude 300 us after pd falls).

Limiter as built against the plan review
----------------------------------------

Findings P3 to P5 of the review of the power-down and limiter plan, with the fix as built at tt and the runs that test it. The limiter's leaves are schematics, and the figures are from ``signoff run signoff/ardband_rx.toml`` at its five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - P3
     - Four cells of 10 to 12 dB reach about 1.74 GHz at tt and fall under 1.5 GHz at ss_hot after extraction, cells biased from the L = 2 um core lose 3 to 4 dB at ff_hot, and the output buffer alone takes 11 to 15 mW.
     - serious
     - Six cells of about 7.8 dB at gm/Id about 10, each with a MIM from input to in-phase output against the pair's Miller capacitance. A bias core of the limiter's own at the cells' L and density. A buffer of 9.2 mA with a pre-driver and PMOS load sources. The limiter takes 31.9 mW at tt.
     - Rows lim_gain (45.8 to 54.3 dB), lim_bw_tt (2.34 GHz), lim_bw (2.14 to 2.79 GHz) and lim_power (31.9 mW), all met. The gain still falls 8.4 dB from -20 to 105 C at ff, 1.7 V (``lim_sp`` with ``--at temp``), which the design notes give and ``signoff/pending`` keeps open for the receiver's corner release.
   * - P4
     - A 10 kHz filter with 40 dB of loop gain puts the high-pass corner at 1 MHz nominal and about 2.5 MHz at ff_cold, and a DC-coupled NMOS input cannot take the amplifier's 0.40 to 0.82 V output level.
     - serious
     - AC coupling on chip through 1.8 pF and 400 kohm a side, 0.22 MHz nominal. The loop's filter is an RC integrator of 0.9 Mohm and 5.4 pF a side around a high-gain pair, whose corner the feedback pair's degeneration sets.
     - Row lim_lf at every corner, 0.26 to 0.90 MHz, highest at ff_cold. The reduction's lower corner has tests of a known band-pass and of a response with no lower corner, which prints none and fails.
   * - P5
     - A sigma of offsets passes a systematic 50 mV offset, an offset behind the port's 100 nF reads zero for any circuit, and an operating point settles a sign-reversed loop at its unstable balance.
     - serious
     - The ``lim_dc`` bench reads the buffer's on-chip output 300 us after a transient from all nodes at zero. Row lim_offset takes the largest absolute offset of 16 samples, and lim_offset_nominal reads every corner.
     - lim_offset 0.001 to 1.13 mV over 16 samples at tt, and lim_offset_nominal 0.25 to 0.40 mV. The reversed-loop fault latches to 1.08 to 1.13 V at all five corners in nominal runs and fails lim_offset_nominal. The first 16-sample run caught a loop out of range on one sample, which the design notes record with its fix.
