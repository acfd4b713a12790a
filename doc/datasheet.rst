ardband-amp
===========

ardband-amp is a differential wideband gain block for the SKY130 process at 1.8 V. It sits at the line-side input of a 2.5 Gb/s receiver and matches a 100 ohm differential line by resistive shunt feedback. Over its five sign-off corners it gives 16.0 to 16.5 dB at 100 MHz with a -3 dB bandwidth of 1.68 to 2.38 GHz, and a high level on ``range_lo`` lowers the gain to 6.8 to 7.4 dB with a bandwidth of 2.84 to 3.98 GHz (``signoff run signoff/ardband_amp.toml``, extracted layout). The block has no inductor and no on-chip coupling capacitor. Every gain is a transconductance times a res_high_po resistor, or a ratio of two, and every transconductance is set by one constant-gm bias built on the same resistor type.

Every figure below names the run that made it and says whether it is from the capacitance-extracted layout, from the schematic or from the Verilog-A model.

Block diagram
-------------

::

             +--------------+     +-------------+     +---------------+
    in_p ----| input_stage  |-d1p-| gain_stage  |-d2p-| output_driver |---- out_p
    in_n ----| pair + Rf    |-d1n-| pair, Rs Cs |-d2n-| SF + Rbt      |---- out_n
             | header       |     | + RD        |     | header        |
             +--------------+     +-------------+     +---------------+
                 | vbn vbp pd           | vbn   | range_lo  | vbn pd
             +---+----------------------+-------+-----------+---------
             | bias_gm: beta multiplier, start-up, MIM decoupling, pd clamps
             +----------------------------------------------------------- pd

The input stage is an NMOS common-source pair with feedback resistors from drain to gate, which set the 50 ohm a side input resistance. The gain stage is a resistively loaded pair on two tails, with 29 ohm and 4.5 pF between its sources. The capacitor's zero cancels the pole at the gain stage's output, and the resistor makes the stage's gain mostly a ratio of its load to Rs. The gain pair and the followers are 0.18 um devices, whose gm follows the bias core over temperature. ``range_lo`` turns on a PMOS switch at the middle of a resistor across the gain stage's outputs. The output driver is a pair of source followers with series back-termination of about 48 ohm a side. The bias block is a beta multiplier on res_high_po with four 30 x 30 um MIM decoupling capacitors, and its start-up injects into the core whenever the core carries no current.

A high level on ``pd`` powers the amplifier down. It clamps the bias core and both bias lines, opens PMOS headers over the input stage's loads and in the followers' drains, so that no DC path is left from vdd to the pins, and opens a switch in the start-up injector. When ``pd`` falls the injector starts the core as at power-up.

The amplifier has no synthesised logic. ``range_lo`` drives one CMOS inverter inside the gain stage, whose output is the switch's gate, and ``pd`` one inside the bias block, so there is no logic bench, flow or logic fault.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - supply
     - ground
   * - in_p, in_n
     - input
     - differential input, 50 ohm a side, rests at about 1.3 V, AC-coupled off chip
   * - out_p, out_n
     - output
     - differential output, about 48 ohm a side, rests at about 0.5 V, AC-coupled off chip
   * - range_lo
     - input
     - static CMOS level, high selects the low-gain range
   * - pd
     - input
     - static CMOS level, high powers the amplifier down, 1.25 pF of load when low

Application circuit
-------------------

Each input is driven from 50 ohm through an off-chip 100 nF capacitor, and each output drives 50 ohm through an off-chip 100 nF capacitor, with about 200 fF of pad and package on each output pin. This is the circuit in every testbench (``benches/ports.spice``). The coupling network has a time constant of about 60 us, so the input and output levels settle about 300 us after the supply. ``range_lo`` and ``pd`` must be tied to vdd or vss, or driven by CMOS gates on the same supply.

::

       50 ohm    100 nF                              100 nF
    e/2 -/\/\/----||---- in_p    +-----------+  out_p ---+---||----+
                                 | ardband   |          200 fF    50 ohm
    -e/2 -/\/\/----||---- in_n   |   -amp    |  out_n ---+---||----+
       50 ohm    100 nF          +-----------+          200 fF    50 ohm

Operating conditions
--------------------

The block adds no rating of its own to those of the kit's 1.8 V devices (nfet_01v8, pfet_01v8), which every transistor in it uses. The supply must stay within that rating, and no pin may be driven outside vss to vdd. Apart from the supply dips of the restart run and the power-down histories of the wake runs, no run beyond the conditions below was made.

.. list-table:: Recommended operating conditions
   :header-rows: 1

   * - quantity
     - least
     - typical
     - greatest
   * - supply vdd (V)
     - 1.7
     - 1.8
     - 1.9
   * - temperature (C)
     - -20
     - 27
     - 105
   * - source and load, differential (ohm)
     - 
     - 100
     - 
   * - range_lo, pd (V)
     - vss
     - 
     - vdd

Electrical characteristics
--------------------------

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 105 C, res and cap high), ss_cold (1.7 V, -20 C, res and cap high), ff_cold (1.9 V, -20 C, res and cap low) and ff_hot (1.7 V, 105 C, res and cap high). The S-parameters are differential, S21 = 2 Vout,d / Ed and S11 = 2 Vin,d / Ed - 1 for a differential EMF Ed behind 100 ohm, and NF is referred to a 290 K source. The bandwidth is the first frequency above 100 MHz where S21 falls 3 dB below its 100 MHz value. S11 and S22 are the largest values from 10 MHz to 1 GHz, NF max the largest from 100 MHz to 1 GHz, and the mean group delay is taken from the S21 phase at 50 MHz and 1 GHz, with the coupling network included.

The table below is ``signoff run signoff/ardband_amp.toml`` at the sign-off corners, on the four blocks as extracted layouts.

.. list-table:: Sign-off corners, extracted layout
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - S21 at 100 MHz, high range (dB)
     - at least 13
     - 16.46
     - 16.03
     - 16.13
     - 16.36
     - 16.06
   * - S21 at 100 MHz, low range (dB)
     - 5.5 to 9
     - 7.41
     - 7.29
     - 7.40
     - 7.16
     - 6.80
   * - -3 dB bandwidth, high range (GHz)
     - at least 1.2 (stretch 1.6)
     - 2.01
     - 1.72
     - 1.84
     - 2.38
     - 1.68
   * - -3 dB bandwidth, low range (GHz)
     - at least 1.8
     - 3.35
     - 2.84
     - 3.04
     - 3.98
     - 2.84
   * - S11, 10 MHz to 1 GHz, worse range (dB)
     - at most -10
     - -24.6
     - -17.4
     - -19.4
     - -18.9
     - -16.2
   * - NF at 500 MHz, high range (dB)
     - at most 7
     - 4.81
     - 5.96
     - 4.45
     - 4.12
     - 5.89
   * - group-delay variation, 50 MHz to 1 GHz, high range (ps)
     - at most 50
     - 13.3
     - 20.5
     - 21.9
     - 7.4
     - 19.1
   * - input-loop phase margin, worse range (deg)
     - at least 45
     - 74.9
     - 74.2
     - 74.2
     - 76.4
     - 76.5
   * - Rollett K, lowest to 10 GHz, worse range
     - above 1
     - 279
     - 326
     - 313
     - 256
     - 285
   * - largest magnitude of det S to 10 GHz, worse range
     - under 1
     - 0.37
     - 0.37
     - 0.37
     - 0.35
     - 0.37
   * - supply power (mW)
     - at most 45
     - 38.3
     - 
     - 
     - 
     - 
   * - supply current powered down (uA)
     - at most 10 at tt
     - 0.078
     - 0.87
     - 0.0009
     - 0.059
     - 19.1
   * - wake from power-down (us)
     - at most 2
     - 0.36
     - 0.42
     - 0.56
     - 0.28
     - 0.37

In the high range S21 rises nowhere more than 0.05 dB above its 100 MHz value at these corners. In the low range, whose output pole lies higher than the degeneration's zero, it rises by 0.36 to 0.64 dB near 1 GHz, and its group-delay variation reaches 42 ps at ss_hot and ss_cold, where the specification sets no limit for that range.

Over temperature, ``make datasheet`` sweeps each process, supply and resistor corner of the specification's ranges from -20 to 105 C: tt at 1.7, 1.8 and 1.9 V, ss at 1.7 and 1.9 V with R and C high, and ff at 1.7 and 1.9 V with R and C high and low. S21 at 100 MHz moves at most 0.30 dB in either range at any of them, and ranges from 15.47 to 16.93 dB in the high range and from 6.66 to 7.56 dB in the low range over the whole sweep.

.. include:: tables/temperature.rst

.. include:: tables/sp_high.rst

.. include:: tables/sp_low.rst

.. figure:: s21.png

   S21 against frequency, extracted layout.

.. figure:: reflection.png

   S11 and S22 against frequency, extracted layout.

.. figure:: noise_figure.png

   Noise figure against frequency, high range, extracted layout.

.. figure:: group_delay.png

   Group delay against frequency, extracted layout. Below 50 MHz the two off-chip coupling networks add their own delay.

Common-mode input
~~~~~~~~~~~~~~~~~

The input pair's tail blocks common-mode gm, so a common-mode drive sees Rf and RL rather than the 50 ohm match. The ``model`` bench drives both inputs in phase from 50 ohm through the 100 nF couplings (``benches/common_mode.spice``) and prints each pin's common-mode impedance on the extracted layout. It is the same in both ranges.

.. list-table:: Common-mode input impedance a side, magnitude, extracted layout (``signoff run signoff/ardband_amp.toml``, model bench)
   :header-rows: 1

   * - frequency
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 10 MHz (ohm)
     - 465
     - 511
     - 519
     - 402
     - 525
   * - 100 MHz (ohm)
     - 411
     - 458
     - 460
     - 353
     - 470
   * - 1 GHz (ohm)
     - 223
     - 220
     - 223
     - 221
     - 237

The model represents it as a resistance and a capacitance from each pin to the input's resting level, within 5.5 to 6.6 % over the corners, the largest error being at 10 MHz.

Supply and offset
~~~~~~~~~~~~~~~~~

.. include:: tables/power.rst

The bias current rises with temperature, and at 105 C the tt supply power reaches 44.3 mW. The specification's limit of 45 mW applies at the typical corner at 27 C, where the power is 38.3 mW.

The output offset has no correction. Its spread comes from the mismatch of the input and gain pairs and of their load resistors.

.. include:: tables/offset.rst

Start-up and supply dips
~~~~~~~~~~~~~~~~~~~~~~~~

The start-up compares a copy of the bias core's current with a device that is strong only while the core is dead, and injects into the core while that device wins. No node holds its state, so the amplifier comes back by itself after a supply dip or a quick power cycle of any length. Once the core runs, the start-up draws at most 0.14 uA (``startup`` bench with ``--schematic --at injector=1``, five corners). The ``restart`` bench settles the amplifier, takes vdd down to 0 or 0.3 V in 1 us for 20 us or 1 ms, returns it to its corner's level in 1 us or 1 ms, and reads the supply current 150 us later. The table gives the least and greatest of the eight combinations (``signoff run``, extracted layout).

.. list-table:: Supply current after a dip
   :header-rows: 1

   * - corner
     - before the dip (mA)
     - 150 us after the return (mA)
   * - tt
     - 21.25
     - 21.26 to 21.35
   * - ss_hot
     - 20.79
     - 20.79 to 20.84
   * - ss_cold
     - 16.18
     - 16.18 to 16.27
   * - ff_cold
     - 23.40
     - 23.40 to 23.49
   * - ff_hot
     - 19.82
     - 19.83 to 19.91

Power-down
~~~~~~~~~~

With ``pd`` high the bias core, every tail, sink and bleed carry no current, ``vbn`` sits at vss and ``vbp`` at vdd. The headers leave the inputs floating on the coupling capacitors near their resting level, and a clamp on the followers' drains lets the outputs fall towards vss. When ``pd`` has been high since power-up, two keepers bring the inputs to vdd less a threshold, near their resting level, so that the wake need not wait for the coupling network. The ``wake`` bench settles the amplifier, raises ``pd`` for 300 us and lowers it under a 100 MHz tone at -40 dBm of available power. The wake time runs from ``pd`` falling until the differential output's amplitude stays within 1 dB of its value 300 us later. The supply current is the mean over the last 10 us powered down, and ``signoff run`` holds it to at most 10 uA at tt. The wake is held to at most 2 us at every corner. Waking itself is not modelled.

.. include:: tables/power_down.rst

.. figure:: wake.png

   Output amplitude after ``pd`` falls, at each corner.

The outputs reach vss only through the followers, and the output capacitors charge back to about 0.5 V through them after the wake, with the output network's time constant of about 10 us. This is a common-mode step at the load and does not reach the differential output. The table below is the same bench after other histories. A 1 us or 50 us power-down is shorter than the input network's time constant, ``range_lo`` raised halfway through a power-down makes the wake a low-range one, and ``pd`` held high from the start of the supply ramp is released 300 us after it.

.. include:: tables/wake_modes.rst

Input pad capacitance
~~~~~~~~~~~~~~~~~~~~~

The benches put no pad or protection capacitance on the inputs. The ``sp`` bench with ``--at input_pad`` adds one from each input pin to vss. Every binding row that the ``sp`` bench judges holds at tt and at ss_hot up to 500 fF, the largest value swept. S11 is the first to approach its limit, at -14.5 dB with 500 fF at ss_hot.

.. include:: tables/pad.rst

.. figure:: pad.png

   S11 and bandwidth against the pad capacitance on each input.

Supply and common-mode rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``rejection`` bench terminates the inputs and loads the outputs as the ``sp`` bench does. It puts 1 V on the supply, and then 1 V of common-mode EMF on both inputs, and gives each rejection as the differential gain over that path's gain to the differential output, from 10 MHz to 2 GHz. A symmetric circuit would show none, so the figures come from 16 mismatch samples. The nominal extracted layout is not quite symmetric either, and reads 64 dB of PSRR and 47 dB of CMRR at tt (``signoff sim crossings/ardband_amp.toml rejection --corner tt --samples 0``).

.. include:: tables/rejection.rst

.. figure:: rejection.png

   PSRR and CMRR of the 16 samples.

Compression and eye
~~~~~~~~~~~~~~~~~~~

Compression and the eye are taken through the Verilog-A model, with each corner's parameters fitted from the extracted amplifier (``make parameters``). The compression run drives a 100 MHz tone from -40 to 0 dBm of available power in 2 dB steps. The input P1dB is in available source power, and the output P1dB is the power into the 100 ohm load.

.. include:: tables/model_compression.rst

The gain stage compresses first in both ranges. At the chain's 1 dB point it has lost 0.80 to 0.93 dB, the input stage 0.12 to 0.14 dB and the driver less (``make stages``, extracted layout, five corners), so the low range's output P1dB lies about 9 dB under the high range's. The specification's stretch goal of 0 dBm output P1dB in the low range is missed at every corner. The design notes give the attempts made and what the goal would need.

The eye is a 2.5 Gb/s PRBS7 pattern with 40 ps edges, read at the load port. Its inner height is given over half the EMF, so a height equal to the S21 at low frequency means a fully open eye. The 40 mVpp case is the one that the sign-off runs on the extracted transistors (16.39 dB at tt, ``signoff run``), and the model's height agrees with it within 0.1 dB at every corner in the high range. At 100 mVpp the input lies 3 to 5 dB under the input P1dB, and the model's eye loses 0.35 to 0.64 dB of height against 40 mVpp.

.. include:: tables/model_eye.rst

.. figure:: eye.png

   Eye through the model at tt, high range.

Behavioural model
-----------------

``model/ardband_amp.va`` is a Verilog-A module with the top's pins, compiled by OpenVAF (``make model`` writes ``build/model/ardband_amp.osdi``). It is continuous-time only and is built from internal nodes and ``ddt``. Each range has its own parameter set, and ``range_lo`` selects between them as a level against half the supply. For a differential pin voltage vin,d the internal drive is

    drive = swing tanh(y / swing), with Y(s) = gain (1 + s / (2 pi zero)) / (1 + s / (2 pi pole quality) + (s / (2 pi pole))^2) Vin,d(s)

and each output pin is a Thevenin source of output_common plus or minus drive / 2 behind rout, with cout to ground. The input is a differential and a common-mode half circuit. The pin difference sees rin in parallel with cin a side, and the pins' mean sees rin_common in parallel with cin_common a side, both to input_common. The input-referred noise is a voltage in series with vin,d, of density noise_white + noise_flicker / f^noise_exponent. The supply draws supply_current. ``pd`` is read as a level against half the supply, like ``range_lo``. Powered down, both pins of each port keep only their capacitance, the outputs drive nothing and the supply draws supply_current_pd. The wake is not modelled, and the model switches between the two states at once. A negative zero frequency is a zero in the right half-plane, which the fit uses for the delay that the pole pair alone lacks.

``model/ardband_amp.spice`` wraps the module as a subcircuit ``ardband_amp`` with the transistor top's pins, and ``model/parameters/CORNER.spice`` holds each corner's fitted parameters. A deck loads the compiled model with ``pre_osdi build/model/ardband_amp.osdi`` in its control section and includes the wrapper and one parameter file in place of ``spice/ardband_amp.spice``.

.. list-table:: Model parameters, each with _hi and _lo for the two ranges
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - gain
     - V/V
     - low-frequency drive over the differential pin voltage
   * - pole
     - Hz
     - natural frequency of the pole pair
   * - quality
     - none
     - quality factor of the pole pair, two real poles at 0.5 or less
   * - zero
     - Hz
     - zero, negative in the right half-plane
   * - rin, cin
     - ohm, F
     - differential input, each side
   * - rin_common, cin_common
     - ohm, F
     - common-mode input, each side
   * - rout, cout
     - ohm, F
     - output Thevenin resistance and shunt capacitance, each side
   * - swing
     - V
     - tanh limit of the differential drive
   * - noise_white
     - V2/Hz
     - white input-referred noise density
   * - noise_flicker, noise_exponent
     - V2, none
     - flicker density at 1 Hz and its exponent
   * - supply_current
     - A
     - supply current
   * - input_common, output_common
     - V
     - pin levels, common to both ranges
   * - supply_current_pd
     - A
     - supply current powered down, common to both ranges

The fit (``model/fit.tcl``) reads the extracted amplifier's ``sp`` run, its noise from 10 kHz to 1 GHz (``benches/noise.spice``) and its 100 MHz compression run in each range. rin and rout come from the pin conductance from 10 to 100 MHz, and cin and cout from the susceptance slope to 1 GHz, after the coupling capacitors and the 200 fF pad are taken off. rin_common and cin_common come the same way from the common-mode drive of ``benches/common_mode.spice``. The gain, pole pair and zero are fitted to S21 divided by the model's own port dividers, in log magnitude and phase from 10 MHz to twice the bandwidth, from three starts with the zero in each half-plane. Six rounds of Lawson's reweighting then turn the magnitude fit from 10 MHz to 1 GHz towards its largest error. The noise parameters are a least-squares fit of the input-referred density, and swing puts the model's output P1dB on the transistors'. supply_current_pd is the supply current of an operating point with ``pd`` high at the end of the noise deck. The clamps leave that point single, and it is the current after a long power-down, when leakage alone sets the pins. It is lower than the ``wake`` bench's figure 300 us into a power-down. The ``model`` bench of ``signoff run`` repeats the fit at every corner and holds the model's S21 within 0.5 dB of the transistors' from 10 MHz to 1 GHz in both ranges.

.. include:: tables/model_fit.rst

Layout
------

The whole amplifier is 316 x 184 um (58,144 um2), with the inputs at the left, the outputs at the right, and the bias and its MIM decoupling below. It passes Magic's and KLayout's DRC with no error and matches LVS (``signoff run signoff/ardband_amp_layout.toml``). On the whole extracted top the high-range bandwidth is 2.01 GHz at tt, 1.72 GHz at ss_hot, 1.84 GHz at ss_cold, 2.37 GHz at ff_cold and 1.68 GHz at ff_hot.

.. figure:: layout.png

   Layout of the whole amplifier, from ``make picture``.
