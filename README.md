# ardband-amp

ardband-amp is a differential wideband gain block for the SKY130 process at 1.8 V. It matches a 100 ohm differential line by resistive shunt feedback, gives about 16.5 dB from 10 MHz to beyond 1.45 GHz, and drops to about 6.5 dB with a wider band when `range_lo` is high. It has no inductor and no on-chip coupling capacitor. Every gain is a transconductance times a res_high_po resistor, and every transconductance is set by one constant-gm bias built on the same resistor, so the gain holds over the resistor corners and, at tt and ss, over temperature. The reference manual is `doc/datasheet.rst`.

```
          +--------------+     +-------------+     +---------------+
 in_p ----| input_stage  |-d1p-| gain_stage  |-d2p-| output_driver |---- out_p
 in_n ----| pair + Rf    |-d1n-| pair + RD   |-d2n-| SF + Rbt      |---- out_n
          +--------------+     +-------------+     +---------------+
              | vbn vbp              | vbn   | range_lo    | vbn
          +---+----------------------+-------+-------------+
          | bias_gm: beta multiplier, start-up latch, MIM decoupling
          +--------------------------------------------------------
```

The input stage is an NMOS common-source pair whose feedback resistors from drain to gate set the 50 ohm a side input. The gain stage is a resistively loaded pair. `range_lo` turns on a PMOS switch at the middle of a resistor across the gain stage's outputs, which lowers the gain and raises that node's pole without moving its common-mode level. The output driver is a pair of source followers with series back-termination. The amplifier has no synthesised logic. `range_lo` drives one inverter inside the gain stage, so there is no logic bench, flow or logic fault. Each block is drawn by a Magic Tcl script in `layout/`. Sizing, operating point, layout and design failures are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Results

The figures below are from `signoff run signoff/ardband_amp.toml`, which simulates the four blocks as capacitance-extracted layouts. Its corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 105 C, res and cap high), ss_cold (1.7 V, -20 C, res and cap high) and ff_cold (1.9 V, -20 C, res and cap low). Benches drive from 50 ohm a side through 100 nF, and load each output with 200 fF and 50 ohm through 100 nF.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 100 MHz, high range (dB) | at least 13 | 16.55 | 16.89 | 16.68 | 18.05 |
| S21 at 100 MHz, low range (dB) | 5.5 to 9 | 6.52 | 6.86 | 6.69 | 8.18 |
| -3 dB bandwidth, high range (GHz) | at least 1.2 | 1.79 | 1.48 | 1.57 | 2.19 |
| -3 dB bandwidth, low range (GHz) | at least 1.8 | 2.43 | 2.05 | 2.18 | 2.93 |
| S11, 10 MHz to 1 GHz, worse range (dB) | at most -10 | -24.7 | -17.2 | -19.2 | -19.2 |
| NF at 500 MHz, high range (dB) | at most 7 | 4.62 | 5.72 | 4.28 | 3.85 |
| group-delay variation, 50 MHz to 1 GHz (ps) | at most 50 | 13.4 | 22.2 | 18.8 | 8.5 |
| input-loop phase margin, worse range (deg) | at least 45 | 75.3 | 74.7 | 74.7 | 76.5 |
| Rollett K, lowest to 10 GHz | above 1 | 399 | 429 | 419 | 347 |
| supply current after start-up (mA) | at least 5 | 21.5 | 21.1 | 16.3 | 23.7 |
| eye height over half the EMF, 2.5 Gb/s PRBS7 (dB) | at least 11 (12 at tt) | 16.36 | 16.43 | 16.25 | 17.88 |
| supply power (mW) | at most 45 | 38.7 | | | |
| model S21 against the transistors, 10 MHz to 1 GHz, both ranges (dB) | at most 0.5 | 0.09 | 0.09 | 0.10 | 0.07 |
| output P1dB, low range, from the model (dBm) | at least 0 (stretch) | -18.4 | -17.8 | -20.1 | -18.3 |

Over 16 mismatch samples at tt, S21 in the high range lies from 16.37 to 16.78 dB, and the output offset, which has no correction, has a standard deviation of 6.8 mV. In the low range the samples lie from 6.48 to 6.96 dB at ss_cold and from 7.98 to 8.43 dB at ff_cold. The planted start-up fault drops the supply current to 0.04 to 0.07 mA at all four corners, and the run catches it. The model rows come from the `model` bench, which fits the Verilog-A model from the extracted amplifier at each corner and runs it through the same `sp` and compression decks. Its planted fault, four MIM decoupling units wired from d1_p to vss at the top level, puts a shelf in S21 that the model cannot follow, and the model row reads 1.04 to 1.27 dB at the four corners. Two stretch goals, which gate nothing, are missed and listed in `signoff/pending`: the high-range bandwidth of 1.6 GHz at ss_hot (1.48 GHz) and ss_cold (1.57 GHz), and the low range's output P1dB of 0 dBm at every corner, because the input stage compresses first, at about -23 dBm of available input power.

The whole amplifier is judged as one drawn top by `signoff run signoff/ardband_amp_layout.toml`. It passes Magic's and KLayout's DRC with no error and matches LVS, and on the whole extracted top the high-range bandwidth is 1.78 GHz at tt, 1.47 GHz at ss_hot and 2.18 GHz at ff_cold (at least 1.2). The top is 316 x 184 um (58,144 um2) with 3.8 pF of extracted wiring capacitance, nearly half of it in the bias block. Its planted layout fault, the input stage's feedback resistors returned to the opposite gates, is caught by LVS.

![layout of the whole amplifier](doc/layout.png)

The picture is made by `make picture` from the built GDS (inputs at the left, outputs at the right, bias and its MIM decoupling below).

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |
| in_p, in_n | input | differential input, 50 ohm a side, AC-coupled off chip |
| out_p, out_n | output | differential output, about 48 ohm a side, AC-coupled off chip |
| range_lo | input | static CMOS level, high selects the low-gain range |

The inputs rest at about 1.3 V and the outputs at about 0.6 V, so both must be AC-coupled.

## Use

`make` simulates every bench at the typical corner and prints the results for both ranges as a table.

`make test` compiles the model (`make model`, OpenVAF, into `build/model/ardband_amp.osdi`), runs the reduction and fit tests (`tclsh tests/all.tcl`), builds the layouts (`make layout`, batch Magic, into `build/layout/`) and runs `signoff run` on each configuration in `signoff/`. CI runs `.ci/run`, which installs what it uses and calls `make test`.

The behavioural model is `model/ardband_amp.va` with its wrapper `model/ardband_amp.spice`, and `model/parameters/CORNER.spice` holds the parameters fitted at each corner. These targets use it, outside CI:

| target | what it does |
|---|---|
| `make parameters` | runs the `model` bench at the four corners, copies the fitted parameters into `model/parameters/` and writes the fit's agreement table |
| `make eye` | the 2.5 Gb/s PRBS7 eye through the model at each corner's parameters, both ranges, 40 and 100 mVpp differential EMF |
| `make compression` | input and output P1dB at 100 MHz through the model, both ranges, each corner |
| `make datasheet` | the temperature sweeps on the extracted layout, power and offset, then `eye` and `compression`, the tables in `doc/tables/` and the plots in `doc/` |

The signoff run fits the model afresh at every corner and does not read the committed parameter files, so they must be renewed by `make parameters` after any change to a block.

Other targets, outside CI: `make crossings` (`sp`, `startup` and `loop` at the corner crossings, and start-up on 10 ms and 1 us ramps), `make bias` (the bias currents over 16 mismatch samples), `make picture` (the layout picture, with KLayout's Python module), `make sweeps` (device gm/Id sweeps) and `make prbs` (regenerates the PRBS7 source).

## Tools

ngspice (45), OpenVAF, Tcl 8.6 with tcllib, Magic, netgen, KLayout and `signoff`, with the SKY130 kit under `PDK_ROOT`. `make datasheet` also needs gnuplot, which it installs from Debian's `gnuplot-nox` when missing. `signoff` is the project's sign-off. The last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
