# LNA

The LNA amplifies 2.4 to 5.4 GHz from a 50 ohm source into a 50 ohm load on a 1.2 V supply. It follows the dual reactive feedback method of *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching*: an LC-ladder input, a current-reuse inverter as the first stage with feedback through its Cgd and through a transformer from the drain inductor Ld to the gate inductor Lg, and a cascode second stage. The bias block of `doc/bias.md` sits inside the cell.

The schematic is `blocks/lna/lna.sch`. `blocks/lna/schematic.tcl` writes it from the sizes file `blocks/lna/sizes.tcl`, which `make sizes` writes from the sizing, so no value on the sheet is typed by hand. The same script writes `blocks/lna/coupling.spice`, the coupling card of the drawn transformer, and xschem writes `blocks/lna/lna.spice` from the sheet with the kit's symbols. `make netlists` rebuilds all three under `build/netlists`, where signoff compares them with the committed copies, and `make lna-netlist` writes the committed copies. The layout is not drawn yet.

The design does not meet the specification yet. The schematic misses S11, NF, S21 at slow_hot and NF minus NFmin, all at the upper band edge, and the closure of these rows is the next step of the design (see Figures).

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | ground | |
| `in` | input | RF input, 50 ohm. L1 holds it at ground for DC |
| `out` | output | RF output into 50 ohm, through the output MIM |

## Circuit

The input pad sees L1 with C1 across it, a shunt resonator at 3.6 GHz. Lg runs from the pad to two gate MIMs, one to each gate of the inverter M1N and M1P. M1N's gate is fed with the bias loop's voltage vb1 through a rhigh resistor of 200 kohm, and M1P's gate is fed from the inverter output o1 through Rf, so that the inverter settles at the current that the loop sets. The loop holds the drain of MD1, two of M1N's fingers, at o1 with the replica MPR. Ld carries o1 to Cc and the gate of M2, whose own bias comes from the diode MD2 under the replica cascode M3R through a second 200 kohm rhigh feed. M3 is the cascode with L2 between it and M2. L3 with R3 across it is the load, and the output MIM Cout couples the drain of M3 to `out`. Ccas bypasses vcas at M3's gate.

| Device | Kind | Size at the sizes file |
|---|---|---|
| M1N | sg13_lv_nmos, rfmode=1 | 10 fingers of 6 um, l 0.13 um |
| M1P | sg13_lv_pmos, rfmode=1 | 15 fingers of 10 um, l 0.13 um |
| MD1 | sg13_lv_nmos, rfmode=1 | 2 fingers of 6 um (M1N's finger) |
| MPR, MPC | sg13_lv_pmos | 13 and 1 fingers of 7.5 um, l 0.5 um |
| MND, MNS | sg13_lv_nmos | 8 um, l 2 um |
| M2, M3 | sg13_lv_nmos, rfmode=1 | 100 fingers of 1.35 um, l 0.13 um |
| MD2, M3R | sg13_lv_nmos, rfmode=1 | 4 fingers of 1.35 um |
| Rf | rppd | 10 kohm (w 0.5 um, l 19.42 um) |
| Rfeed1, Rfeed2 | rhigh | 200 kohm (w 0.5 um, l 61.7 um) |
| R3 | rppd | 150 ohm (w 4 um, l 2.04 um) |
| C1 | cap_rfcmim | 355 fF |
| Cgn, Cgp | cap_rfcmim | 3.81 pF each, ten times Cgs + Cgd of the pair |
| Cc | cap_rfcmim | 5.19 pF |
| Ccas | cap_rfcmim | 3.04 pF, ten times Cgs + Cgd of M3 |
| Cout | cap_rfcmim | 2 pF (first cut) |
| Cb1 | cap_cmim | 2 pF |

Every RF device is written as single fingers times m with rfmode=1, the form that gives the gate resistance of its extracted fingers (design review G1 and R2). The MIMs in the signal path are the kit's RF MIM, whose model carries the bottom plate's capacitance to the substrate. Each MIM is one square plate whose side gives the sized capacitance from the kit's area and perimeter terms.

### Coils

The coils are the kit's inductor2 devices with the w, s, d and nr_r that the spiral generator draws, simulated with `models/inductor2.lib`. Their resistance follows the temperature as that model gives it (the high TopMetal2 sheet at 85 C). L1, L2 and L3 are the spirals of least resistance for their inductance at 20 um width and 2 um space.

| Coil | L (nH) | w (um) | d (um) | Turns | Outer (um) | R at 5.4 GHz, typical (ohm) |
|---|---|---|---|---|---|---|
| L1 | 5.50 | 20 | 174.97 | 4 | 346.97 | 5.24 |
| Lg | 5.14 | 20 | 275.33 | 3 | 403.33 | 5.09 |
| Ld | 1.63 | 3.3 | 51.44 | 4 | 89.84 | 8.72 |
| L2 | 2.00 | 20 | 112.80 | 3 | 240.80 | 2.74 |
| L3 | 6.00 | 20 | 190.73 | 4 | 362.73 | 5.55 |

The sizing asks for k of 0.0657 between Lg and Ld, more than coils side by side reach (0.041 at the least gap, design review P2). The transformer is therefore concentric, with Ld inside Lg. `mandrel::transformer_for -form concentric` keeps Lg and bisects the width of a four-turn Ld, whose diameter is set for its inductance at each width, until k is met. That gives Ld its 3.3 um width and a resistance 1.7 times Lg's. Lg takes three turns, the fewest-resistance count that leaves room for Ld.

Lg is wound from `in` (LA) to the gate MIMs (LB), and Ld from o1 (LA) to Cc (LB). With these ends the inverter's drain current flows through Ld against the gate current in Lg, so the mutual inductance must be negative from LA to LB for the transformer to add a positive Rs,TF, as a source inductor would. The generator chooses Ld's winding for that sign, and the card reads k = -0.065679.

## Benches

The benches are plain ngspice decks under `blocks/lna/bench/` that drive the cell as `Xdut vdd 0 in out lna` from `{vdd}`. `signoff/lna.toml` runs them on the schematic at the three corners, with the coil model and the coupling card loaded through `spice.include`.

| Bench | Figures | Method |
|---|---|---|
| `sparam` | `s11_max_db`, `s21_min_db`, `s21_ripple_db`, `mu_min`, `ac_error_db` | `.sp` from 10 MHz to 20 GHz in 10 MHz steps, the band rows over 2.4 to 5.4 GHz and mu over the whole sweep. Two `.ac` runs drive each port in turn, and `sparam_ac.py` builds Z from both runs' port voltages and currents with scikit-rf, turns it into S at 50 ohm and prints the worst difference from `.sp` |
| `noise` | `nf_max_db`, `nf_gap_max_db`, `fit_error_db` | `.noise` from 2.4 to 5.4 GHz in 100 MHz steps with a noiseless source and load, at 50 ohm and six other source impedances. `lane.tcl` fits the noise parameters from the six by Lane's method at each frequency |
| `dc` | `idd_ma` | operating point. It also prints stage 1's and M2's currents and VDS minus VDSsat of M1N, M1P, M2 and M3 |

NF is defined with the source at 290 K while the circuit runs at its corner's temperature. The source and the load are therefore noiseless (`noisy=0`), and the noise bench takes F = 1 + vn^2 / (4 k 290 K Re{Zs}) from the input-referred noise vn. A 3 dB resistive pad through the bench reads 3.0856 dB at 27 C and 3.4928 dB at 85 C, the hand values (`tests/test_lna_noise.tcl`).

The six source impedances of the fit are 25 ohm, 100 ohm, 50 ohm with +j50 and -j50 ohm, and 25 ohm with +j25 and -j25 ohm, the reactances taken at 3.6 GHz. The 50 ohm run stays out of the fit, so `fit_error_db` compares the fit's prediction at 50 ohm with a run that it did not use. `nf_gap_max_db` is NF at 50 ohm minus the fitted NFmin.

`ac_error_db` is the larger of the magnitude error in dB and 20 log10(1 + |S_ac - S_sp| / |S_sp|), worst over the four parameters and the band, so that a phase error counts as well. The `sparam` deck solves with KLU. On the schematic the default solver left `.ac` 3e-5 off `.sp` on the reverse path (`ac_error_db` of 2.6e-4 dB), where KLU reads 4.6e-10 dB.

## Figures

All figures below are from `signoff run signoff/lna.toml` on the schematic (2026-12-24, SIGNOFF OPEN).

| Row | Limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| S11, worst in band (dB) | at most -10 | -3.09 | -3.09 | -3.09 |
| NF, worst in band (dB) | at most 4.5 | 4.45 | 5.30 | 3.62 |
| S21, least in band (dB) | at least 10 | 11.66 | 9.68 | 13.58 |
| Supply current (mA) | at most 8 | 7.07 | 6.98 | 7.17 |
| NF minus NFmin, worst in band (dB) | at most 0.5 | 2.12 | 2.21 | 1.95 |
| Fit at 50 ohm against the direct run (dB) | at most 0.2 | 0.0000 | 0.0003 | 0.0000 |
| `.ac` with scikit-rf against `.sp` (dB) | at most 0.05 | 4.6e-10 | 2.7e-10 | 2.3e-10 |
| mu, least from 10 MHz to 20 GHz (stretch) | at least 1 | 1.000009 | 1.000017 | 1.000004 |
| S21 ripple in band (dB, stretch) | at most 1 | 5.32 | 6.15 | 4.32 |
| IIP3 (dBm, stretch) | at least -12 | not measured | not measured | not measured |

Every worst point of S11, NF, S21 and the gap is at 5.4 GHz. Rows S11, NF, S21 and NF minus NFmin miss, and the supply current and the two agreement rows are met. mu comes closest to 1 at 10 MHz, where the AC coupling leaves |S11| and |S22| near 1, so that row says little about the band.

| Operating point | typical | slow_hot | fast_cold |
|---|---|---|---|
| Stage 1 current (mA) | 3.083 | 3.063 | 3.090 |
| M2 current (mA) | 3.055 | 2.989 | 3.137 |
| VDS - VDSsat of M1N (mV) | 309 | 252 | 363 |
| VDS - VDSsat of M1P (mV) | 407 | 435 | 391 |
| VDS - VDSsat of M2 (mV) | 113 | 123 | 102 |
| VDS - VDSsat of M3 (mV) | 675 | 637 | 715 |

M2 carries its 3 mA within 4.6%, so Cc keeps the inverter's output voltage off M2's gate (design review O2). The least headroom is 102 mV, on M2 at fast_cold (design review O1).

### Noise parameters

The fitted noise parameters agree with ngspice's own `.sp` noise parameters, referred to a 290 K source, within 0.001 dB on NFmin and 0.01 ohm on Rn at every corner and at 2.4, 3.6 and 5.4 GHz (`blocks/lna/study/noise_parameters.txt`, written by `blocks/lna/study/noise_parameters.tcl` after the signoff run of 2026-12-24).

| Corner | GHz | NF at 50 ohm (dB) | NFmin, fit (dB) | NFmin, `.sp` (dB) | Rn, fit (ohm) | Zopt, fit (ohm) | Zopt, `.sp` (ohm) |
|---|---|---|---|---|---|---|---|
| typical | 2.4 | 1.595 | 1.299 | 1.299 | 14.82 | 109.3 - j21.5 | 109.3 - j21.5 |
| typical | 3.6 | 1.765 | 1.671 | 1.671 | 11.39 | 57.6 - j21.9 | 57.6 - j21.9 |
| typical | 5.4 | 4.449 | 2.332 | 2.332 | 75.61 | 247.0 - j125.5 | 247.0 - j125.5 |
| slow_hot | 2.4 | 2.075 | 1.714 | 1.714 | 19.72 | 114.7 - j11.9 | 114.7 - j11.9 |
| slow_hot | 3.6 | 2.233 | 2.162 | 2.163 | 14.37 | 59.1 - j16.4 | 59.1 - j16.4 |
| slow_hot | 5.4 | 5.303 | 3.097 | 3.096 | 98.06 | 287.9 - j39.2 | 288.4 - j39.5 |
| fast_cold | 2.4 | 1.162 | 0.939 | 0.939 | 10.48 | 101.9 - j28.0 | 101.9 - j28.0 |
| fast_cold | 3.6 | 1.339 | 1.228 | 1.228 | 8.58 | 55.0 - j26.9 | 55.0 - j26.9 |
| fast_cold | 5.4 | 3.617 | 1.671 | 1.671 | 56.24 | 179.1 - j163.7 | 179.1 - j163.7 |

The noise match holds near 3.6 GHz, where the amplifier's Zopt is 55 to 59 ohm with a small reactance and NF lies within 0.1 dB of NFmin. Above 4.4 GHz Zopt rises to 179 to 288 ohm and Rn to 56 to 98 ohm, so NF at 5.4 GHz lies 2 dB over NFmin. The sizing's budget saw the same mismatch (4.91 dB at slow_hot and 5.4 GHz, design review S2), and the schematic adds 0.39 dB to it. At every corner the band's NF is met up to 5.0 GHz.

### Input-width faults

The three input-width faults halve the finger widths of M1N and M1P in a copy (`tests/faults/lna_input_width_halved.patch`, which leaves the finger counts and the bias loop as sized, so the stage-1 current halves with the width). None is caught, because their rows already miss on the clean schematic, and signoff then reports that the fault can catch nothing. The halved pair reads better than the sized one (signoff sim of the patched copy, 2026-12-24).

| Row | Clean schematic, worst | Input pair halved, worst |
|---|---|---|
| NF (dB) | 5.30 at slow_hot | 3.67 at slow_hot |
| S11 (dB) | -3.09 at typical | -4.52 at fast_cold |
| NF minus NFmin (dB) | 2.21 at slow_hot | 1.54 at slow_hot |
| S21 (dB) | 9.68 at slow_hot | 11.11 at slow_hot |
| Supply current (mA) | 7.17 at fast_cold | 5.44 at fast_cold |

The three entries stay in `signoff/pending` as `lna:faults:input_width_halved_*` with these figures. That a narrower, lower-current pair reads 1.6 dB better at the upper edge points at the input's width and current as a lever of the closure.

### Sign and size of the coupling

`blocks/lna/study/coupling.tcl` runs the input at 5.4 GHz with the drawn card, the card with its sign reversed, the card at 1.5 times k and with no coupling (`blocks/lna/study/coupling.txt`, 2026-12-24). Re{Zin} and mu are at 5.4 GHz, and the least mu is over 10 MHz to 20 GHz.

| Card | Corner | S11 at 5.4 GHz (dB) | mu at 5.4 GHz | Least mu | Re{Zin} at 5.4 GHz (ohm) |
|---|---|---|---|---|---|
| k = -0.0657, as drawn | typical | -3.09 | 2.169 | 1.000 | 211.4 |
| | slow_hot | -3.09 | 2.072 | 1.000 | 277.4 |
| | fast_cold | -3.09 | 2.280 | 1.000 | 134.2 |
| k = +0.0657, sign reversed | typical | +0.11 | -0.828 | -1.926 | -13.8 |
| | slow_hot | -0.62 | 1.883 | -1.421 | 268.7 |
| | fast_cold | +1.04 | -2.066 | -2.147 | -59.8 |
| k = -0.0985, 1.5 times | typical | -3.71 | 2.182 | 1.000 | 214.3 |
| | slow_hot | -3.58 | 2.078 | 1.000 | 245.9 |
| | fast_cold | -3.92 | 2.308 | 1.000 | 158.8 |
| no coupling | typical | -1.54 | 2.086 | -0.356 | 151.2 |
| | slow_hot | -1.90 | 2.044 | 1.000 | 344.1 |
| | fast_cold | -1.01 | 2.025 | -1.926 | 51.2 |

With the sign reversed, S11 rises above 0 dB at typical and fast_cold, Re{Zin} turns negative and mu falls below zero, so the amplifier can oscillate (design review O4). With the drawn sign, Re{Zin} at 5.4 GHz rises from the uncoupled value at every corner but slow_hot, and from k to 1.5 k it rises at typical (211.4 to 214.3 ohm) and fast_cold (134.2 to 158.8 ohm) and falls at slow_hot (277.4 to 245.9 ohm). The input at 5.4 GHz lies near the parallel resonance of the gate path (Im{Zin} of 41 to 137 ohm), where Re{Zin} is not a clean measure of Rs,TF. The uncoupled amplifier already has a least mu below 1 at typical and fast_cold, and the drawn coupling brings it back to 1.

## Rows that miss

| Row | Worst on the schematic | Where |
|---|---|---|
| S11 | -3.09 dB | 5.4 GHz, every corner |
| NF | 5.30 dB | 5.4 GHz, slow_hot |
| S21 | 9.68 dB | 5.4 GHz, slow_hot |
| NF minus NFmin | 2.21 dB | 5.4 GHz, slow_hot |
| S21 ripple (stretch) | 6.15 dB | slow_hot |

Each stands in `signoff/pending` with its figure. The closure on the schematic takes these rows at the three corners before the layout is drawn.

## Not yet covered

The linearity bench (IIP3) is not written. The layout, its extraction and the faults that need it (`secondary_opened`) are not built. The crossings of the LNA have not been run. L2, L3, R3 and Cout are still the plan's first cuts.
