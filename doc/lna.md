# LNA

The LNA amplifies 2.4 to 5.4 GHz from a 50 ohm source into a 50 ohm load on a 1.2 V supply. It follows the dual reactive feedback method of *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching*: an LC-ladder input, a current-reuse inverter as the first stage with feedback through its Cgd and through a transformer from the drain inductor Ld to the gate inductor Lg, and a cascode second stage. The bias block of `doc/bias.md` sits inside the cell.

The schematic is `blocks/lna/lna.sch`. `blocks/lna/schematic.tcl` writes it from the sizes file `blocks/lna/sizes.tcl`, which `make sizes` writes from the sizing, so no value on the sheet is typed by hand. The same script writes `blocks/lna/coupling.spice`, the coupling card of the drawn transformer, and xschem writes `blocks/lna/lna.spice` from the sheet with the kit's symbols. `make netlists` rebuilds all three under `build/netlists`, where signoff compares them with the committed copies, and `make lna-netlist` writes the committed copies. The layout is not drawn yet.

On the schematic the design meets every binding row of the specification at the three corners, and the project's goals beside them (NF at most 4.0 dB, S11 at most -12 dB and S21 at least 12 dB at the worst corner). The closure study below records how the sizing got there. The post-layout rows stay open until the layout is drawn and extracted. The schematic's RF devices carry the kit's pre-layout estimate of their capacitance (pre_layout=1), and the input ladder is fitted on it. The stage-1 pair as extracted has less gate capacitance, and with it in place of M1N and M1P the schematic misses S11 at slow_hot and NF minus NFmin at typical and slow_hot.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V, ideal at the pin. The cell has no decoupling |
| `vss` | ground | ground, to which `in` and `out` are referred |
| `in` | input | RF input, 50 ohm. L1 holds it at ground for DC |
| `out` | output | RF output into 50 ohm, through the output MIM |

Every figure holds with an ideal supply and ground at the cell's pins. The cell has no decoupling of its own. A supply lead with the inductance of a bond wire and only a small capacitor at the cell makes the amplifier oscillate, and so does inductance between `vss` and the ground of the ports.

## Circuit

The input pad sees L1 with C1 across it, a shunt resonator at 3.6 GHz. Lg runs from the pad to two gate MIMs, one to each gate of the inverter M1N and M1P. M1N's gate is fed with the bias loop's voltage vb1 through a rhigh resistor of 200 kohm, and M1P's gate is fed from the inverter output o1 through Rf, so that the inverter settles at the current that the loop sets. The loop holds the drain of MD1, two of M1N's fingers, at o1 with the replica MPR. Ld carries o1 to Cc and the gate of M2, whose own bias comes from the diode MD2 under the replica cascode M3R through a second 200 kohm rhigh feed. M3 is the cascode with L2 between it and M2. L3 with R3 across it is the load, and the output MIM Cout couples the drain of M3 to `out`. Ccas bypasses vcas at M3's gate.

| Device | Kind | Size at the sizes file |
|---|---|---|
| M1N | sg13_lv_nmos, rfmode=1 | 14 fingers of 6 um, l 0.13 um |
| M1P | sg13_lv_pmos, rfmode=1 | 21 fingers of 10 um, l 0.13 um |
| MD1 | sg13_lv_nmos, rfmode=1 | 2 fingers of 6 um (M1N's finger) |
| MPR, MPC | sg13_lv_pmos | 9 and 1 fingers of 7.5 um, l 0.5 um |
| MND, MNS | sg13_lv_nmos | 8 um, l 2 um |
| M2, M3 | sg13_lv_nmos, rfmode=1 | 100 fingers of 1.35 um, l 0.13 um |
| MD2, M3R | sg13_lv_nmos, rfmode=1 | 4 fingers of 1.35 um |
| Rf | rppd | 10 kohm (w 0.5 um, l 19.42 um) |
| Rfeed1, Rfeed2 | rhigh | 200 kohm (w 0.5 um, l 61.7 um) |
| R3 | rppd | 300 ohm (w 4 um, l 4.35 um) |
| C1 | cap_rfcmim | 683 fF |
| Cgn, Cgp | cap_rfcmim | 5.25 pF each, ten times Cgs + Cgd of the pair |
| Cc | cap_rfcmim | 5.28 pF |
| Ccas | cap_rfcmim | 3.04 pF, ten times Cgs + Cgd of M3 |
| Cout | cap_rfcmim | 2 pF (the plan's first cut) |
| Cb1 | cap_cmim | 2 pF |

Every RF device is written as single fingers times m with rfmode=1, the form that gives the gate resistance of its extracted fingers (design review G1 and R2). The MIMs in the signal path are the kit's RF MIM, whose model carries the bottom plate's capacitance to the substrate. Each MIM is one square plate whose side gives the sized capacitance from the kit's area and perimeter terms.

### Coils

The coils are the kit's inductor2 devices with the w, s, d and nr_r that the spiral generator draws, simulated with `models/inductor2.lib`. Their resistance follows the temperature as that model gives it (the high TopMetal2 sheet at 85 C). L1, L2 and L3 are the spirals of least resistance for their inductance at 20 um width and 2 um space.

| Coil | L (nH) | w (um) | d (um) | Turns | Outer (um) | R at 5.4 GHz, typical (ohm) |
|---|---|---|---|---|---|---|
| L1 | 4.27 | 20 | 134.60 | 4 | 306.60 | 4.46 |
| Lg | 2.47 | 20 | 278.65 | 2 | 362.65 | 3.25 |
| Ld | 1.38 | 6.32 | 43.00 | 4 | 105.56 | 4.85 |
| L2 | 2.00 | 20 | 112.80 | 3 | 240.80 | 2.74 |
| L3 | 6.00 | 20 | 190.73 | 4 | 362.73 | 5.55 |

The sizing asks for k of 0.0824 between Lg and Ld, more than coils side by side reach (0.041 at the least gap, design review P2). The transformer is therefore concentric, with Ld inside Lg. `mandrel::transformer_for -form concentric` keeps Lg and bisects the width of Ld, whose diameter is set for its inductance at each width, until k is met. `blocks/lna/coils.tcl` tries Ld with 2 to 5 turns inside the primary of least resistance that leaves room, and keeps the secondary of least resistance. That gives Ld four turns of 6.32 um and a resistance 1.5 times Lg's. Lg takes two turns. The sizing's deck carries these drawn resistances, not the 20 um first cuts (Ld's first cut is 2.0 ohm).

Lg is wound from `in` (LA) to the gate MIMs (LB), and Ld from o1 (LA) to Cc (LB). With these ends the inverter's drain current flows through Ld against the gate current in Lg, so the mutual inductance must be negative from LA to LB for the transformer to add a positive Rs,TF, as a source inductor would. The generator chooses Ld's winding for that sign, and the card (`blocks/lna/coupling.spice`) reads k = -0.082442.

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

All figures below are from `signoff run signoff/lna.toml` on the schematic of the closed sizing with the bias block's Banba core (2026-12-24, the run of this section, SIGNOFF OPEN).

| Row | Limit | Goal | typical | slow_hot | fast_cold |
|---|---|---|---|---|---|
| S11, worst in band (dB) | at most -10 | -12 | -20.46 | -16.91 | -17.05 |
| NF, worst in band (dB) | at most 4.5 | 4.0 | 2.59 | 3.32 | 1.95 |
| S21, least in band (dB) | at least 10 | 12 | 14.03 | 12.40 | 15.46 |
| Supply current (mA) | at most 8 | | 6.69 | 6.47 | 6.90 |
| NF minus NFmin, worst in band (dB) | at most 0.5 | | 0.32 | 0.41 | 0.23 |
| Fit at 50 ohm against the direct run (dB) | at most 0.2 | | 0.0000 | 0.0000 | 0.0001 |
| `.ac` with scikit-rf against `.sp` (dB) | at most 0.05 | | 4.0e-9 | 2.8e-9 | 2.2e-9 |
| mu, least from 10 MHz to 20 GHz (stretch) | at least 1 | | 1.000009 | 1.000017 | 1.000004 |
| S21 ripple in band (dB, stretch) | at most 1 | | 3.26 | 3.37 | 3.15 |
| IIP3 (dBm, stretch) | at least -12 | | not measured | not measured | not measured |

Every binding row and every goal is met at every corner. The worst S11 is at 5.4 GHz (typical, slow_hot) and 2.4 GHz (fast_cold), and the worst NF at 5.4 GHz. NF minus NFmin is worst at 2.4 GHz, where Zopt of the amplifier is 94 + j42 ohm at slow_hot. The ripple of the stretch row is S21 falling from 2.4 to 5.4 GHz: the two peaks of the method's gain response (the paper's section III-B) are not placed yet. S22 is not a row of the specification. Over the band it is -3.77 to -5.68 dB at typical, -3.55 to -5.46 dB at slow_hot and -4.05 to -6.15 dB at fast_cold, because the output has no matching beyond Cout. These S22 figures and the ones at 10 MHz below were read from the `.sp` results of the `sparam` bench's deck as that signoff run wrote it for the schematic, run again in ngspice with the band's S22 and the first point's |S11| and |S22| printed (2026-12-24).

mu comes closest to 1 at 10 MHz, where the AC coupling leaves |S22| near 1 (0.99998 to 0.99999) and |S11| at 0.75 (slow_hot) to 0.91 (fast_cold). The closure study takes mu also from 1 to 20 GHz, away from that end: its least is 1.29, 1.33 and 1.19 at typical, slow_hot and fast_cold (`blocks/lna/study/closure.tcl`, run of 2026-12-24 with the core).

| Operating point | typical | slow_hot | fast_cold |
|---|---|---|---|
| Stage 1 current (mA) | 2.967 | 2.892 | 3.021 |
| M2 current (mA) | 2.952 | 2.835 | 3.082 |
| VDS - VDSsat of M1N (mV) | 380 | 330 | 427 |
| VDS - VDSsat of M1P (mV) | 390 | 415 | 377 |
| VDS - VDSsat of M2 (mV) | 106 | 113 | 99 |
| VDS - VDSsat of M3 (mV) | 685 | 653 | 721 |

The least headroom is 99 mV, on M2 at fast_cold (design review O1), from `signoff sim signoff/lna.toml dc --schematic` (2026-12-24). Stage 1 runs at 2.89 to 3.02 mA and M2 at 2.84 to 3.08 mA, under 3 mA at typical, because the bias block's output current is centred on its corners and reads -3.4% at typical (`doc/bias.md`, Figures).

### Noise parameters

The fitted noise parameters agree with ngspice's own `.sp` noise parameters, referred to a 290 K source, within 0.001 dB on NFmin and 0.01 ohm on Rn at every corner and at 2.4, 3.6 and 5.4 GHz (`blocks/lna/study/noise_parameters.txt`, written by `blocks/lna/study/noise_parameters.tcl` after the signoff run above).

| Corner | GHz | NF at 50 ohm (dB) | NFmin, fit (dB) | NFmin, `.sp` (dB) | Rn, fit (ohm) | Zopt, fit (ohm) | Zopt, `.sp` (ohm) |
|---|---|---|---|---|---|---|---|
| typical | 2.4 | 1.813 | 1.492 | 1.492 | 16.66 | 101.2 + j32.4 | 101.2 + j32.4 |
| typical | 3.6 | 2.075 | 1.884 | 1.884 | 8.92 | 34.5 + j19.0 | 34.5 + j19.0 |
| typical | 5.4 | 2.592 | 2.540 | 2.540 | 17.93 | 65.0 - j5.3 | 65.0 - j5.3 |
| slow_hot | 2.4 | 2.395 | 1.990 | 1.990 | 22.22 | 93.8 + j41.9 | 93.8 + j41.9 |
| slow_hot | 3.6 | 2.723 | 2.417 | 2.417 | 12.01 | 32.0 + j21.4 | 32.0 + j21.4 |
| slow_hot | 5.4 | 3.317 | 3.277 | 3.277 | 22.84 | 61.6 + j5.5 | 61.6 + j5.5 |
| fast_cold | 2.4 | 1.293 | 1.062 | 1.062 | 11.67 | 104.1 + j21.0 | 104.1 + j21.0 |
| fast_cold | 3.6 | 1.493 | 1.388 | 1.388 | 6.23 | 36.6 + j15.8 | 36.6 + j15.8 |
| fast_cold | 5.4 | 1.948 | 1.861 | 1.861 | 13.50 | 65.0 - j17.2 | 65.0 - j17.2 |

Zopt circles 50 ohm over the band: above it at the lower edge, below it at the centre and close to it at the upper edge, where NF lies within 0.09 dB of NFmin.

### Input-width faults

The three input-width faults halve the finger widths of M1N and M1P in a copy (`tests/faults/lna_input_width_halved.patch`, which leaves the finger counts and the bias loop as sized, so the stage-1 current halves with the width). On the closed design two of them are caught and one is not (signoff run above).

| Fault | Row | Clean schematic, worst | Input pair halved, worst | Verdict |
|---|---|---|---|---|
| `input_width_halved_s11` | S11 (dB) | -16.91 at slow_hot | -4.38 at slow_hot | caught |
| `input_width_halved_noise_match` | NF minus NFmin (dB) | 0.41 at slow_hot | 1.44 at slow_hot | caught |
| `input_width_halved_nf` | NF (dB) | 3.32 at slow_hot | 4.10 at slow_hot | not caught |

The halved pair raises NF by 0.79 dB at slow_hot, and 4.10 dB stays within the row's 4.5 dB, so `spec:nf` cannot catch the fault without making the design worse. The entry stays in `signoff/pending` as `lna:faults:input_width_halved_nf` with its figure (the architecture's sign-off section foresaw that NF moves less than NF minus NFmin). The halved pair also reads S21 9.99 dB at slow_hot, in the S11 fault's run.

### Sign and size of the coupling

`blocks/lna/study/coupling.tcl` runs the input at 5.4 GHz with the drawn card, the card with its sign reversed, the card at 1.5 times k and with no coupling (`blocks/lna/study/coupling.txt`, 2026-12-24, on the closed design with the bias block's Banba core). Re{Zin} and mu are at 5.4 GHz, and the least mu is over 10 MHz to 20 GHz.

| Card | Corner | S11 at 5.4 GHz (dB) | mu at 5.4 GHz | Least mu | Re{Zin} at 5.4 GHz (ohm) | Worst S11 in band (dB) |
|---|---|---|---|---|---|---|
| k = -0.0824, as drawn | typical | -20.46 | 1.506 | 1.000 | 59.2 | -20.46 |
| | slow_hot | -16.91 | 1.479 | 1.000 | 58.1 | -16.91 |
| | fast_cold | -24.03 | 1.539 | 1.000 | 56.0 | -17.05 |
| k = +0.0824, sign reversed | typical | -4.03 | 1.309 | -1.357 | 23.3 | -4.03 |
| | slow_hot | -7.33 | 1.405 | -1.178 | 49.4 | -7.33 |
| | fast_cold | -0.76 | 0.647 | -1.444 | 3.6 | -0.76 |
| k = -0.1237, 1.5 times | typical | -15.63 | 1.513 | 1.000 | 58.4 | -15.63 |
| | slow_hot | -13.67 | 1.483 | 1.000 | 54.5 | -13.67 |
| | fast_cold | -18.15 | 1.552 | 1.000 | 59.3 | -15.82 |
| no coupling | typical | -13.06 | 1.471 | -0.935 | 51.3 | -13.06 |
| | slow_hot | -16.73 | 1.461 | 1.000 | 61.6 | -16.73 |
| | fast_cold | -9.44 | 1.471 | -1.328 | 37.1 | -9.44 |

With the sign reversed, mu falls below zero at every corner, and at fast_cold Re{Zin} at 5.4 GHz falls to 3.6 ohm, so the amplifier can oscillate (design review O4). Without coupling mu falls below zero at typical and fast_cold: the transformer's series feedback is what keeps the amplifier stable above the band, besides matching it. Re{Zin} at the pad is not a clean measure of Rs,TF here, because the ladder transforms it: from k to 1.5 k it moves by -0.8, -3.6 and +3.3 ohm at the three corners.

## Closure

The first schematic missed S11, NF at slow_hot, S21 at slow_hot and NF minus NFmin, all at 5.4 GHz. Every change below went through the sizing (`sizing/settings.tcl`, `sizing/sizing.tcl`, `sizing/budget.tcl`, `sizing/design.sp`), and the sizes file and the schematic were rebuilt from it with `make sizes` and `make lna-netlist`. Attempts 4 to 8 are `make sizes` with the settings that the table names, then `make lna-netlist` and `blocks/lna/study/closure.tcl` on the rebuilt schematic. Attempts 1 to 3 try values of the sizes file on a copy: `blocks/lna/study/closure.tcl -set` writes a variant of the sizes file into its work folder, draws it with `blocks/lna/schematic.tcl`, has xschem write the netlist and runs `blocks/lna/study/closure.sp` (the band's S-parameters, the `.sp` noise figure and NFmin referred to 290 K, the supply current and mu) at the three corners. Its figures agree with the signoff run of the same schematic within 0.01 dB (attempt 0, and attempt 8, where the closure study reads S21 12.93 dB at slow_hot against signoff's 12.924 dB).

### Why the first schematic missed

Zin and the amplifier's Zopt* tracked each other at every frequency, which is what the method's dual feedback is for, but both rose from about 50 ohm at 2.4 GHz to 211 to 277 ohm at 5.4 GHz. Taken apart at the gates, the input without the ladder showed a nearly constant reactance of -60 to -88 ohm over the band, not that of Cgs + Cgd: at 2.4 GHz the capacitive path's Miller term makes the gates look like 0.9 to 1.3 pF, at 5.4 GHz like 0.33 to 0.49 pF. Eq. 22 resonates Lg with Cgs + Cgd (380 fF) at 3.6 GHz, so Lg (5.14 nH) added +174 ohm at 5.4 GHz where -75 ohm were left to cancel. The series branch also had a Q of 2.3 at 3.6 GHz against about 1.7 for a second-order Butterworth of the band's 83% bandwidth, and the shunt resonator's L1 = z0^2 (Cgs + Cgd) gave it a Q of 0.4.

### Attempts

| # | Change (run) | typical S11 / NF / S21 | slow_hot S11 / NF / S21 | fast_cold S11 / NF / S21 | NF - NFmin, worst | Verdict |
|---|---|---|---|---|---|---|
| 0 | first schematic (signoff run, 2026-12-24) | -3.09 / 4.45 / 11.66 | -3.09 / 5.30 / 9.68 | -3.09 / 3.62 / 13.58 | 2.21 | misses S11, NF, S21, gap |
| 1 | ladder alone: L1 4.87 nH, C1 535 fF, Lg 2.90 nH from the gates' impedance taken apart above (`closure.tcl -set "L1 4.87e-9 C1 5.35e-13 Lg 2.9e-9"`) | -13.73 / 2.15 / 14.94 | -13.36 / 2.77 / 13.56 | -13.64 / 1.61 / 16.12 | 0.71 at slow_hot, 2.4 GHz | gap misses at the lower edge |
| 2 | ladder and k searched for the least cost over S11, NF, S21 and the gap (Nelder-Mead on closure runs, 70 runs; best L1 3.82 nH, C1 567 fF, Lg 3.72 nH, k 0.0647) | -9.98 / 2.69 / 14.75 | -9.56 / 3.38 / 13.16 | -9.92 / 2.08 / 15.88 | 0.53 at slow_hot | no ladder meets S11 and the gap together with this pair |
| 3 | pair widened at the same current, 14 and 21 fingers with MPR of 9 units, ladder searched again (`closure.tcl -set` with M1N, M1P, MPR, L1 3.9e-9, C1 6.66e-13, Lg 2.721e-9) | -15.42 / 2.55 / 13.97 | -14.47 / 3.25 / 12.63 | -13.79 / 1.94 / 15.11 | 0.36 at slow_hot | every row met; taken into the sizing |
| 4 | sizing: width picked at 2.4 GHz, ladder fitted on the deck's input, Ld from eq. 27's f0,IF of the fitted ladder (0.95 nH, k 0.1055) | -22.13 / 2.72 / 11.62 | -23.39 / 3.39 / 10.41 | -19.41 / 2.08 / 12.71 | 0.49 at slow_hot | S21 at slow_hot 0.4 dB over the row, under the goal |
| 5 | Ld tuned at 5.4 GHz (1.84 nH), the drawn coils' resistance and the kit's RF MIM at the gates in the deck | -17.87 / 2.52 / 14.32 | -15.12 / 3.28 / 12.92 | -13.03 / 1.86 / 15.52 | 0.35 at slow_hot | \|S11\| 1.021 at 6.5 GHz, mu -0.90 at fast_cold |
| 6 | Ld tuned at 5.8 GHz (1.60 nH) | -23.26 / 2.48 / 13.80 | -18.31 / 3.16 / 12.45 | -18.25 / 1.88 / 14.96 | 0.43 at slow_hot | mu 0.996 at 6.9 GHz, fast_cold |
| 7 | Ld tuned at 6.2 GHz (1.38 nH), R3 300 ohm, fit's gap bound 0.3 dB | -27.18 / 2.50 / 14.43 | -20.27 / 3.15 / 13.03 | -21.94 / 1.91 / 15.67 | 0.49 at slow_hot, 2.4 GHz | stable; gap 0.01 dB under the row |
| 8 | fit's gap bound 0.2 dB (committed; signoff run before the bias block's Banba core) | -20.32 / 2.55 / 14.37 | -16.60 / 3.24 / 12.92 | -16.84 / 1.93 / 15.64 | 0.39 at slow_hot, 2.4 GHz | every row and goal met, stable |

Side runs of the study, each one change on the design of the attempt named:

| Change | Result |
|---|---|
| attempt 3 with no coupling (`-k 0`) | S11 -3.90 dB at fast_cold, 5.4 GHz: the transformer carries the upper band's match |
| attempt 3 with k doubled (`-k -0.13`) | S11 -12.95 dB, S21 11.60 dB at slow_hot |
| attempt 1 with 8 and 12 fingers (current 2.6 mA) | gap 1.06 dB, S11 -8.72 dB |
| attempt 6 with L2 at 1.5 and 1.0 nH | stable; S21 at slow_hot 11.90 and 11.01 dB |
| attempt 6 with Ld 1.40 nH and R3 220 or 300 ohm | stable; S21 at slow_hot 12.57 and 13.01 dB |
| attempt 6 with L3 8 nH | S21 at slow_hot 11.86 dB with Ld 1.40 nH |
| attempt 8 with no coupling at slow_hot | NF 3.20 dB against 3.24 dB: the transformer adds no noise |

### What the sizing does now

- The width is picked for Re{Zopt*} of 50 ohm at the lower band edge, not the centre: 14 and 21 fingers (84 and 210 um), hand 49.9 ohm at 2.4 GHz. The narrower pair of the centre pick left Zopt of the amplifier at 155 ohm at 2.4 GHz and the gap over 0.5 dB for every ladder that matched (attempts 1 and 2).
- MPR's unit count follows the width for 3 mA: 9 units, from the loop's simulated ratio (0.949 at 13 units and 10 fingers).
- The ladder is fitted on the simulated input. `sizing/design.sp` runs the sized amplifier with Lg coupled to Ld and the gate MIMs as drawn; the fit moves Lg, adds L1 with C1 across it at the pad, and takes the ladder with the least worst S11 over the band and the three corners among those whose NF - NFmin stays under 0.2 dB and NF under 4.0 dB, with the noise carried through the ladder's coils in the chain form. The drain side follows and the input is run again until the fit returns a ladder already run (three rounds). Eq. 22 is its start.
- Ld tunes out CL at 6.2 GHz (eq. 28), above the band: at 5.4 and 5.8 GHz the inverter's load turned inductive just above the band, where Cgd made Re{Zin} negative at fast_cold (attempts 5 and 6).
- R3 is 300 ohm, twice the plan's first cut.
- The decks carry the drawn coils' resistance, and the stage-2 characterisation the drawn L2 and L3.

| Value | First schematic | Closed |
|---|---|---|
| M1N, M1P | 10 x 6 um, 15 x 10 um | 14 x 6 um, 21 x 10 um |
| MPR | 13 units | 9 units |
| L1, C1 | 5.50 nH, 355 fF | 4.27 nH, 683 fF |
| Lg | 5.14 nH, 3 turns | 2.47 nH, 2 turns |
| Ld | 1.63 nH, 4 turns of 3.3 um | 1.38 nH, 4 turns of 6.32 um |
| M, k | 0.190 nH, 0.0657 | 0.152 nH, 0.0824 |
| Cgn, Cgp | 3.81 pF | 5.25 pF |
| Cc | 5.19 pF | 5.28 pF |
| R3 | 150 ohm, l 2.04 um | 300 ohm, l 4.35 um |

### Crossings

`blocks/lna/study/closure.tcl -crossings 1` runs the same schematic once, outside CI, at seven points off the specification's corners (2026-12-24, with the bias block's Banba core, and with ngspice's `noopiter` for its operating point). `models/inductor2_high.lib` and `models/inductor2_low.lib` hold the coils on the high and the low TopMetal2 sheet at every temperature; elsewhere the sheet follows the temperature. The bias block is on the schematic, so its reference moves with the point.

| Point | MOS | Temp (C) | VDD (V) | R, C | Coils | S11 (dB) | NF (dB) | S21 (dB) | NF - NFmin (dB) | Supply (mA) | Stage 1 (mA) | mu |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | -40 | 1.2 | wcs | by temperature | -17.50 | 1.95 | 15.17 | 0.29 | 6.23 | 2.73 | 1.000 |
| ss_hot_1v08 | ss | 85 | 1.08 | wcs | by temperature | -16.78 | 3.34 | 12.19 | 0.40 | 6.48 | 2.92 | 1.000 |
| ff_hot_1v08 | ff | 85 | 1.08 | bcs | by temperature | -18.04 | 3.25 | 12.79 | 0.31 | 7.27 | 3.28 | 1.000 |
| ss_bcs_hot | ss | 85 | 1.2 | bcs | low sheet | -19.09 | 3.12 | 15.07 | 0.24 | 8.55 | 3.86 | 1.000 |
| ff_wcs_cold | ff | -40 | 1.2 | wcs | high sheet | -19.27 | 2.66 | 13.05 | 0.19 | 5.34 | 2.32 | 1.000 |
| slow_hot_low | ss | 85 | 1.2 | wcs | low sheet | -18.15 | 3.44 | 13.08 | 0.30 | 6.49 | 2.89 | 1.000 |
| fast_cold_high | ff | -40 | 1.2 | bcs | high sheet | -17.42 | 2.38 | 15.06 | 0.13 | 6.89 | 3.02 | 1.000 |

Every RF row holds at every crossing. The supply current passes 8 mA at ss with bcs passives and 85 C (8.55 mA): the VGS/R part of the bias block's reference follows the transistors' corner and adds rppd's low sheet there, so the stage currents rise 29% (design review X1, `doc/bias.md`). The block's Banba core lowered this point from 9.14 mA, the figure on VGS/R alone. It stands in `signoff/pending` as `mandrel:crossings:lna` with its figure, beside `mandrel:crossings:bias`. At ff with wcs and -40 C the stage currents fall to 2.32 mA and the RF rows still hold.

## Not yet covered

The linearity bench (IIP3) is not written. The layout, its extraction and the faults that need it (`secondary_opened`) are not built. L2, L3 and Cout are still the plan's first cuts, and the gain ripple of the stretch row is not closed.
