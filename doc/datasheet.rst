ardband-amp
===========

ardband-amp is a differential wideband gain block for the SKY130 process at 1.8 V. It sits at the line-side input of a 2.5 Gb/s receiver, matches a 100 ohm differential line by resistive shunt feedback, and gives about 16.5 dB from 10 MHz to beyond 1.45 GHz at every corner. A high level on ``range_lo`` lowers the gain to about 6.5 dB and widens the band beyond 2 GHz. The block has no inductor and no on-chip coupling capacitor. Every gain is a transconductance times a res_high_po resistor, and every transconductance is set by one constant-gm bias built on the same resistor type.

Every figure below names the run that made it and says whether it is from the capacitance-extracted layout, from the schematic or from the Verilog-A model.

Block diagram
-------------

::

             +--------------+     +-------------+     +---------------+
    in_p ----| input_stage  |-d1p-| gain_stage  |-d2p-| output_driver |---- out_p
    in_n ----| pair + Rf    |-d1n-| pair + RD   |-d2n-| SF + Rbt      |---- out_n
             +--------------+     +-------------+     +---------------+
                 | vbn vbp              | vbn   | range_lo    | vbn
             +---+----------------------+-------+-------------+
             | bias_gm: beta multiplier, start-up latch, MIM decoupling
             +--------------------------------------------------------

The input stage is an NMOS common-source pair with feedback resistors from drain to gate, which set the 50 ohm a side input resistance. The gain stage is a resistively loaded pair. ``range_lo`` turns on a PMOS switch at the middle of a resistor across the gain stage's outputs. The output driver is a pair of source followers with series back-termination of about 48 ohm a side. The bias block is a beta multiplier on res_high_po with a start-up latch and four 30 x 30 um MIM decoupling capacitors.

The amplifier has no synthesised logic. ``range_lo`` drives one CMOS inverter inside the gain stage, whose output is the switch's gate, so there is no logic bench, flow or logic fault.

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
     - differential output, about 48 ohm a side, rests at about 0.6 V, AC-coupled off chip
   * - range_lo
     - input
     - static CMOS level, high selects the low-gain range

Application circuit
-------------------

Each input is driven from 50 ohm through an off-chip 100 nF capacitor, and each output drives 50 ohm through an off-chip 100 nF capacitor, with about 200 fF of pad and package on each output pin. This is the circuit in every testbench (``benches/ports.spice``). The coupling network has a time constant of about 60 us, so the input and output levels settle about 300 us after the supply. ``range_lo`` must be tied to vdd or vss, or driven by a CMOS gate on the same supply.

::

       50 ohm    100 nF                              100 nF
    e/2 -/\/\/----||---- in_p    +-----------+  out_p ---+---||----+
                                 | ardband   |          200 fF    50 ohm
    -e/2 -/\/\/----||---- in_n   |   -amp    |  out_n ---+---||----+
       50 ohm    100 nF          +-----------+          200 fF    50 ohm

Operating conditions
--------------------

The block adds no rating of its own to those of the kit's 1.8 V devices (nfet_01v8, pfet_01v8), which every transistor in it uses. The supply must stay within that rating, and no pin may be driven outside vss to vdd. No run beyond the conditions below was made.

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
   * - range_lo (V)
     - vss
     - 
     - vdd

Electrical characteristics
--------------------------

The sign-off corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 105 C, res and cap high), ss_cold (1.7 V, -20 C, res and cap high) and ff_cold (1.9 V, -20 C, res and cap low). The S-parameters are differential, S21 = 2 Vout,d / Ed and S11 = 2 Vin,d / Ed - 1 for a differential EMF Ed behind 100 ohm, and NF is referred to a 290 K source. The bandwidth is the first frequency above 100 MHz where S21 falls 3 dB below its 100 MHz value. S11 and S22 are the largest values from 10 MHz to 1 GHz, NF max the largest from 100 MHz to 1 GHz, and the mean group delay is taken from the S21 phase at 50 MHz and 1 GHz, with the coupling network included.

The table below is ``signoff run signoff/ardband_amp.toml`` at the sign-off corners, on the four blocks as extracted layouts.

.. list-table:: Sign-off corners, extracted layout
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 100 MHz, high range (dB)
     - at least 13
     - 16.55
     - 16.89
     - 16.68
     - 18.05
   * - S21 at 100 MHz, low range (dB)
     - 5.5 to 9
     - 6.52
     - 6.86
     - 6.69
     - 8.18
   * - -3 dB bandwidth, high range (GHz)
     - at least 1.2
     - 1.79
     - 1.48
     - 1.57
     - 2.19
   * - -3 dB bandwidth, low range (GHz)
     - at least 1.8
     - 2.43
     - 2.05
     - 2.18
     - 2.93
   * - S11, 10 MHz to 1 GHz, worse range (dB)
     - at most -10
     - -24.7
     - -17.2
     - -19.2
     - -19.2
   * - NF at 500 MHz, high range (dB)
     - at most 7
     - 4.62
     - 5.72
     - 4.28
     - 3.85
   * - group-delay variation, 50 MHz to 1 GHz, high range (ps)
     - at most 50
     - 13.4
     - 22.2
     - 18.8
     - 8.5
   * - supply power (mW)
     - at most 45
     - 38.7
     - 
     - 
     - 

Over temperature, the conditions of the corners are swept from -20 to 105 C by ``make datasheet``. ss_hot and ss_cold differ only in temperature, so the sweep runs tt, ss and ff once each.

.. include:: tables/sp_high.rst

.. include:: tables/sp_low.rst

At ff with low resistors and 1.9 V, the gain falls by about 2 dB from -20 to 105 C in both ranges, against about 0.5 dB at tt and 0.2 dB at ss. The cause has not been traced. The low range stays within its 5.5 to 9 dB window over the whole sweep, and no locked corner combines ff with a high temperature.

.. figure:: s21.png

   S21 against frequency, extracted layout.

.. figure:: reflection.png

   S11 and S22 against frequency, extracted layout.

.. figure:: noise_figure.png

   Noise figure against frequency, high range, extracted layout.

.. figure:: group_delay.png

   Group delay against frequency, extracted layout. Below 50 MHz the two off-chip coupling networks add their own delay.

Supply and offset
~~~~~~~~~~~~~~~~~

.. include:: tables/power.rst

The bias current rises with temperature, and at 105 C the tt supply power reaches 45.1 mW. The specification's limit of 45 mW applies at the typical corner at 27 C, where the power is 38.7 mW.

The output offset has no correction. Its spread comes from the mismatch of the input and gain pairs and of their load resistors.

.. include:: tables/offset.rst

Compression and eye
~~~~~~~~~~~~~~~~~~~

Compression and the eye are taken through the Verilog-A model, with each corner's parameters fitted from the extracted amplifier (``make parameters``). The compression run drives a 100 MHz tone from -40 to 0 dBm of available power in 2 dB steps. The input P1dB is in available source power, and the output P1dB is the power into the 100 ohm load.

.. include:: tables/model_compression.rst

The input stage limits first, at about the same input level in both ranges, so the low range's output P1dB is about 11 dB under the high range's. The specification's stretch goal of 0 dBm output P1dB in the low range is missed at every corner.

The eye is a 2.5 Gb/s PRBS7 pattern with 40 ps edges, read at the load port. Its inner height is given over half the EMF, so a height equal to the S21 at low frequency means a fully open eye. The 40 mVpp case is the one that the sign-off runs on the extracted transistors (16.36 dB at tt, ``signoff run``). At 100 mVpp the peak input is within about 2 dB of the input P1dB, and the model's eye loses 0.6 to 1.3 dB of height against 40 mVpp.

.. include:: tables/model_eye.rst

.. figure:: eye.png

   Eye through the model at tt, high range.

Behavioural model
-----------------

``model/ardband_amp.va`` is a Verilog-A module with the top's pins, compiled by OpenVAF (``make model`` writes ``build/model/ardband_amp.osdi``). It is continuous-time only and is built from internal nodes and ``ddt``. Each range has its own parameter set, and ``range_lo`` selects between them as a level against half the supply. For a differential pin voltage vin,d the internal drive is

    drive = swing tanh(y / swing), with Y(s) = gain (1 + s / (2 pi zero)) / ((1 + s / (2 pi pole1)) (1 + s / (2 pi pole2))) Vin,d(s)

and each output pin is a Thevenin source of output_common plus or minus drive / 2 behind rout, with cout to ground. Each input pin is rin to input_common in parallel with cin. The input-referred noise is a voltage in series with vin,d, of density noise_white + noise_flicker / f^noise_exponent. The supply draws supply_current. A negative zero frequency is a zero in the right half-plane, which the fit uses for the delay that two poles alone lack.

``model/ardband_amp.spice`` wraps the module as a subcircuit ``ardband_amp`` with the transistor top's pins, and ``model/parameters/CORNER.spice`` holds each corner's fitted parameters. A deck loads the compiled model with ``pre_osdi build/model/ardband_amp.osdi`` in its control section and includes the wrapper and one parameter file in place of ``spice/ardband_amp.spice``.

.. list-table:: Model parameters, each with _hi and _lo for the two ranges
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - gain
     - V/V
     - low-frequency drive over the differential pin voltage
   * - pole1, pole2
     - Hz
     - real poles
   * - zero
     - Hz
     - zero, negative in the right half-plane
   * - rin, cin
     - ohm, F
     - input pin to input_common, each side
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

The fit (``model/fit.tcl``) reads the extracted amplifier's ``sp`` run, its noise from 10 kHz to 1 GHz (``benches/noise.spice``) and its 100 MHz compression run in each range. rin and rout come from the pin conductance from 10 to 100 MHz, and cin and cout from the susceptance slope to 1 GHz, after the coupling capacitors and the 200 fF pad are taken off. The gain, poles and zero are fitted to S21 divided by the model's own port dividers, in log magnitude and phase from 10 MHz to twice the bandwidth. The noise parameters are a least-squares fit of the input-referred density, and swing puts the model's output P1dB on the transistors'. The ``model`` bench of ``signoff run`` repeats the fit at every corner and holds the model's S21 within 0.5 dB of the transistors' from 10 MHz to 1 GHz in both ranges.

.. include:: tables/model_fit.rst

Layout
------

The whole amplifier is 316 x 184 um (58,144 um2), with the inputs at the left, the outputs at the right, and the bias and its MIM decoupling below. It passes Magic's and KLayout's DRC with no error and matches LVS (``signoff run signoff/ardband_amp_layout.toml``). On the whole extracted top the high-range bandwidth is 1.78 GHz at tt, 1.47 GHz at ss_hot and 2.18 GHz at ff_cold.

.. figure:: layout.png

   Layout of the whole amplifier, from ``make picture``.
