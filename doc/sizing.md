# Hand sizing of the LNA

The LNA is sized by `sizing/bsnim.tcl` with the method of *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching* (sections II and III). The script writes `blocks/lna/sizes.tcl`, which the schematic and the layout read, and `sizing/report.txt`, which holds every figure of this page. Every figure below is from `make sizes` on 2026-12-24 (ngspice-45, the ihp-sg13g2 kit under `/opt/pdk`, one thread a run), unless its section names another run. The scripts work in SI units throughout (ohm, siemens, farad, henry, hertz and kelvin).

## Running it

```
make sizing   # rebuild the table, sizes file and report under build/sizing and compare them with the committed ones
make sizes    # rebuild them and write them over the committed ones
```

`make sizing` runs in CI before the views are built. It fails when a rebuilt file differs from the committed one, and when a bound is missed: an LC product of eq. 22's ladder, the fit's start, more than 5% off, no stage-2 candidate that keeps vcas_need plus the VSDsat of the bias block's source 50 mV under VDD, a device under 50 mV of VDS minus VDSsat, a total current of 8 mA or more at any corner, or a gate feed under 200 kohm at typical.

Both targets run the two scripts below, which you can also call yourself from the project's root:

```
tclsh sizing/characterise.tcl ?-kit NAME? ?-out PATH? ?-limits PATH?
tclsh sizing/bsnim.tcl ?-kit NAME? ?-table PATH? ?-sizes PATH? ?-report PATH? ?-limits PATH?
```

`characterise.tcl` writes the device table (default `sizing/devices.tcl`) from the corners of the limits file (default `signoff/lna.limits.toml`). `bsnim.tcl` reads the table, writes the sizes file (default `blocks/lna/sizes.tcl`) and the report (default `sizing/report.txt`), and exits 1 when a bound is missed. Both stop with a message naming the kit when `-kit` names a kit that is not installed.

| File | Contents |
|---|---|
| `sizing/inverter.sp` | deck for the stage-1 pair at a fixed 3 mA: its bias and the `.sp` noise parameters of the pair |
| `sizing/device.sp` | deck for one device at a set drain current and VDS: operating point, Y parameters, noise currents from `.noise`, and `.sp` noise parameters of the device alone |
| `sizing/stage2.sp` | deck for the cascode on its own mirror: vcas at Vgs3 + Vdsat2 + 50 mV, the VSDsat of the bias block's PMOS source at that vcas, M2's capacitance with its drain held and its gate admittance in the circuit |
| `sizing/resistors.sp` | deck for the gate feed in rhigh and Rf in rppd: resistance and capacitance in the kit's models |
| `sizing/design.sp` | deck for the sized amplifier on its own bias: currents, headroom, and the `.sp` noise parameters with and without stage 2; with the primary Lg coupled to Ld, the input's Zin and noise parameters for the ladder's fit |
| `sizing/characterise.tcl` | runs the first four decks at each corner of the specification and writes `sizing/devices.tcl` |
| `sizing/devices.tcl` | device table, per um of width, generated |
| `sizing/bsnim.tcl` | the sizing itself; also runs `sizing/design.sp` for the ladder's fit and the budget, and writes the sizes file and the report |
| `sizing/equations.tcl`, `sizing/sizing.tcl`, `sizing/budget.tcl` | noise-parameter equations, noise correlation in the chain form, ladder and its fit, coil first cut, bounds, report |
| `sizing/library.tcl` | sources every Tcl file of the sizing, for both scripts and the tests |

The device values come from runs of the kit's models with `rfmode=1`, `PDK=ihp-sg13g2`, the kit's `.spiceinit` and the sections `cornerMOSlv`, `cornerRES` and `cornerCAP` of each corner. `sizing/inverter.sp` sets the pair's bias, and `sizing/device.sp` then takes each device on its own at the pair's current and VDS. gm, gds, gmb and the gate resistance `rg` are the model's operating-point outputs. Cgs and Cgd come from each device's Y parameters at 3.6 GHz (Cgd = -Im{Y12}/w, Cgs = Im{Y11 + Y12}/w), because the operating-point capacitances of the RF card leave out the overlap and follow the non-quasi-static charge model.

The noise currents are taken at the frequency where they are used, from `.noise` runs of the device at 2.4, 3.6 and 5.4 GHz. A copy of the device has its gate and drain held by voltage sources, and the runs read the noise currents into both shorts, their sum, and their sum with the gate current turned by 90 degrees in a capacitor. From these come the drain noise, the induced gate noise and the imaginary part of their correlation. The gate resistance's own noise is taken out of each run, because the equations carry it as `rg`. Everything else the card holds stays in, the bulk network among it. Between the three frequencies the drain noise and the correlation are interpolated linearly, and the gate noise along f squared.

## Chosen values

The inverter pair is picked at 3 mA from candidates of NMOS fingers 4 to 24 (PMOS 1.5 times as many, the plan's width ratio of 2.5). The pick is the candidate whose Re{Zopt*} at the lower band edge, 2.4 GHz, is nearest 50 ohm. The method's step 3 takes the band centre; picked there (10 and 15 fingers), the pair left NF minus NFmin over 0.5 dB at 2.4 GHz for every ladder that matched the input (`doc/lna.md`, Closure).

| Value | Sized | Rule |
|---|---|---|
| M1N | 14 fingers of 6 um (84 um), both gate ends | width pick, Re{Zopt*} 49.9 ohm at 2.4 GHz |
| M1P | 21 fingers of 10 um (210 um), both gate ends | width pick |
| L1 with C1 across it | 4.27 nH, 683 fF | fitted on the simulated input (below) |
| Lg | 2.47 nH | fitted on the simulated input; eq. 22 with Cgs + Cgd = 524.7 fF gives 3.73 nH, the fit's start |
| Ld | 1.38 nH | eq. 28 with CL = 478.1 fF, resonant at 6.2 GHz, above the band |
| M | 0.1522 nH | eq. 31 with Cgs alone (353.8 fF) and gm 51.99 mS, Rs,TF = Re{Zopt*} at 5.4 GHz = 22.4 ohm |
| k | 0.0824 | M / sqrt(Lg Ld) |
| Cc | 5.28 pF | ten times M2's largest gate capacitance in the circuit at 5.4 GHz (527.6 fF), a plate of 59.3 um with 33.4 fF of bottom plate |
| M2, M3 | 100 fingers of 1.35 um (135 um) | the smallest candidate that meets the vcas bound |
| MD2, M3R | 4 fingers each of M2's and M3's finger, at ibias2 = 120 uA | 4 x 3 mA / 100 |
| vcas | 0.8939, 0.9351 and 0.8556 V | Vgs3 + Vdsat2 + 50 mV plus the drop in L2, at typical, slow_hot and fast_cold |
| MD1 | 2 fingers of 6 um at 9 x ibias1 (ibias1 = 50 uA) | the bias block's decision; MPR's 9 units give the pair 3 mA: 3 mA x 2 / (14 x 50 uA x 0.949), where 0.949 is the loop's ratio in the deck's run |
| Gate feeds | rhigh, 0.5 um by 61.7 um, 200.1 kohm at typical | at least 200 kohm |
| Cgn, Cgp | 5.25 pF each | ten times Cgs + Cgd of the pair (524.7 fF), the MIMs from Lg to each gate |
| Ccas | 3.04 pF | ten times Cgs + Cgd of M3, taken from M2 of the same size with its drain held (303.1 fF, the largest over the corners), the bypass of vcas |
| L2, L3 | 2 nH, 6 nH | the plan's first cuts, not derived here |
| R3 | 300 ohm (rppd, 4 um by 4.35 um) | twice the plan's first cut, for S21 at slow_hot (`doc/lna.md`, Closure) |
| Cout | 2 pF | first cut of the sizing's deck, not derived here |
| Rf | rppd, 0.5 um by 19.42 um, 10.00 kohm at typical | the paper's section IV |

M is positive in the sense that makes Rs,TF = gm M / Cgs positive, as a source inductor would. On the LNA's schematic the coils' ends make that sense a negative M from LA to LB of each coil, and the transformer generator winds Ld for it (`doc/lna.md`, Coils).

## Hand and simulated noise parameters

The hand figures are eqs. 13 to 15 and 19 for one equivalent device. The NMOS and PMOS add their gm, Cgs, Cgd and noise currents, and their gate resistances are weighted by gm squared. ngspice's `.sp` noise parameters of the same pair are the second simulation. At 2.4 GHz and typical, the hand Re{Zopt*} is 8.3% under the simulated one (bound 20%) and the hand NFmin 0.07 dB under it (bound 0.3 dB), so the pick follows the hand equations.

| Corner | Frequency | Re{Zopt*} hand / `.sp` | Im{Zopt*} hand / `.sp` | NFmin hand / `.sp` | Rn hand / `.sp` |
|---|---|---|---|---|---|
| typical | 2.4 GHz | 49.9 / 54.5 ohm | -131.4 / -127.2 ohm | 0.55 / 0.62 dB | 25.3 / 25.3 ohm |
| typical | 3.6 GHz | 33.4 / 36.5 ohm | -87.6 / -84.8 ohm | 0.82 / 0.92 dB | 25.3 / 25.1 ohm |
| typical | 5.4 GHz | 22.4 / 24.6 ohm | -58.4 / -56.6 ohm | 1.21 / 1.36 dB | 25.2 / 24.9 ohm |
| slow_hot | 5.4 GHz | 22.1 / 24.4 ohm | -60.3 / -58.5 ohm | 1.44 / 1.61 dB | 32.9 / 32.4 ohm |
| fast_cold | 5.4 GHz | 22.4 / 24.6 ohm | -56.1 / -54.2 ohm | 0.96 / 1.08 dB | 18.0 / 17.8 ohm |

Of the terms of eq. 13, the gate resistance term is furthest off (-11.3%), against -2.9% for Gn and +3.3% for the capacitance term. The report lists every candidate and the other corners. Each device alone agrees with its own `.sp` within 1.5% on Re{Zopt*} and 0.03 dB on NFmin at the pair's current density (the fixed list below, 6 um fingers at typical), so the difference at the pair comes from folding the NMOS and the PMOS into one equivalent device.

### Noise currents at the frequency of use

Before this run the drain noise was the model's operating-point `sid` and the gate noise its 1 kHz `sig` scaled as f squared. The report compares both with the `.noise` figures of the picked devices at typical and 3.6 GHz:

| Device | Drain noise over the operating-point figure | Bulk network's share, run / card | Gate noise over the f squared law from 1 kHz | Correlation, run / operating point |
|---|---|---|---|---|
| M1N | +2.8% | 2.2% / 2.2% | 1.04 times | 0.386 / 0.429 |
| M1P | +1.5% | 0.7% / 0.7% | 1.02 times | 0.408 / 0.428 |

The bulk network is the card's RBULKO and RWELLO, each 0.002 times ng/w ohm (RWELLO 0.001 on the PMOS) in the RF cards of the kit's low-voltage MOS parameters. Their noise reaches the drain through gmb, and the well's also through the drain junction capacitance, so the card's closed form is 4kT ((Rbulk + Rwell) gmb^2 + Rwell (w Cjd)^2) for the fingers in parallel. The sizing takes the drain noise from the run, which carries the term, and `tests/test_noise_points.tcl` holds the closed form against the run's bulk share within 10% on every device of the fixed list. With the term and the measured correlation in place, the hand Rn of the pair rose from 29.5 to 30.2 ohm at typical and 2.4 GHz (`.sp` 30.2 ohm). Re{Zopt*} at 5.4 GHz fell from 33.8 to 33.4 ohm, so M moved from 0.1925 to 0.1901 nH and k from 0.02965 to 0.02928. The width pick, the ladder and every other value of the sizes file are unchanged.

The gate noise of the card follows f squared within 0.2% from 2.4 to 5.4 GHz on every point of the fixed list, but its level is not the 1 kHz figure scaled. At typical and 3.6 GHz it is 1.02 to 1.04 times that at the pair's density, and 1.14 times for the NMOS and 1.03 times for the PMOS at a tenth of it (the fixed list's runs). Taking it from the run removes that error.

The fixed list in `tests/cases/noise_points/points.txt` holds 24 device points: both types, 2 um and 6 um fingers, the pair's current density (50 uA/um of NMOS, 20 uA/um of PMOS) and a tenth of it, at the three corners. `tests/test_noise_points.tcl` runs each through `sizing/device.sp` and holds the equations against `.sp` of the same device at 2.4 and 5.4 GHz, Re{Zopt*} within 20% and NFmin within 0.3 dB (run of 2026-12-24):

| Type | Worst Re{Zopt*} | Worst NFmin | Points that miss |
|---|---|---|---|
| NMOS | -3.8% (2 um, low density, fast_cold, 5.4 GHz) | +0.056 dB (2 um, low density, slow_hot, 5.4 GHz) | none |
| PMOS | -24.9% (2 um, low density, slow_hot, 5.4 GHz) | +0.671 dB (6 um, low density, slow_hot, 5.4 GHz) | the six low-density points at 5.4 GHz |

The six PMOS misses are listed in `tests/misses` with their figures. At a tenth of the density the PMOS has w Cgd near gm at 5.4 GHz (3.2 mS against 5.3 mS for 6 um fingers at typical), while the method's equations take gm for the transadmittance. Every point at the pair's own density agrees within 1.5% and 0.03 dB.

Note that ngspice's `.sp` refers NF, NFmin and Rn to the circuit's temperature, not to 290 K. A 3 dB pad reads 3.01 dB at 27 C and at 85 C, where a 290 K source gives 3.09 dB and 3.49 dB. The script scales Rn and Fmin - 1 by T/290 K, and `tests/test_sizing_sim.tcl` holds the scaled pad against those figures. Without the scaling, the noise budget below would read 0.5 dB low at slow_hot, and any NF taken from `.sp` at a hot corner will be low in the same way.

## Stage 2 and the vcas bound

The bias block makes vcas with a replica fed by a PMOS source of five of its mirror units, each `sg13_lv_pmos` w=32u l=2u. That source needs its VSDsat between vcas and VDD, so stage 2 is sized for vcas_need + VSDsat at least 50 mV under VDD at every corner at 1.2 V. vcas_need is Vgs3 + Vdsat2 + 50 mV plus the drop in L2's series resistance. VSDsat is the source's `vdss` at 50 uA with its drain at vcas_need. M2 and M3 take equal finger counts from the candidates 60, 80, 100, 120 and 140, and the smallest that meets the bound is taken. When 80 and 100 both meet and 80 clears the bound by less than 20 mV, 100 is taken. When no candidate meets it, `bsnim.tcl` exits 1 with the nearest candidate's worst corner and figures.

The candidates 60 and 80 miss at slow_hot, where the source's VSDsat is 0.177 V, and 100 is the pick. With the bias block's first mirror units (w 8 um, l 4 um, two fingers, W/L 4) the VSDsat was 0.26 V at slow_hot, every candidate up to 120 missed, and 140 fingers would have put Ld near 1.1 nH. The units were widened to W/L 16 for that reason (`doc/bias.md`).

| Candidate | Worst corner | vcas_need + VSDsat | Margin under 1.2 V |
|---|---|---|---|
| 60 | slow_hot | 1.0318 + 0.1779 V | -9.6 mV |
| 80 | slow_hot | 0.9748 + 0.1769 V | 48.2 mV |
| 100 | slow_hot | 0.9351 + 0.1767 V | 88.3 mV |
| 120 | slow_hot | 0.9051 + 0.1765 V | 118.4 mV |
| 140 | slow_hot | 0.8814 + 0.1764 V | 142.2 mV |

The margin column is what remains under 1.2 V, and the bound asks for 50 mV of it. At 100 fingers the figures at each corner are the following. vcas_need - Vgs3 is what the bias block's replica must add under its M3 finger diode. The margin at the bias block's lowest supply of 1.08 V is printed but does not gate the sizing.

| Corner | vcas_need | Vgs3 | Vdsat2 | VSDsat | vcas_need - Vgs3 | Margin at 1.2 V | Margin at 1.08 V |
|---|---|---|---|---|---|---|---|
| typical | 0.8939 V | 0.6284 V | 0.2045 V | 0.1542 V | 0.2654 V | 152.0 mV | 26.0 mV |
| slow_hot | 0.9351 V | 0.6595 V | 0.2123 V | 0.1767 V | 0.2755 V | 88.3 mV | -39.9 mV |
| fast_cold | 0.8556 V | 0.6037 V | 0.1935 V | 0.1283 V | 0.2518 V | 216.1 mV | 91.2 mV |

At 1.08 V the source has less than its VSDsat at slow_hot. The bias block's stage bench runs there, and M2 keeps at least 92 mV at 1.08 V (`doc/bias.md`).

Cc and Ld are derived from M2's gate capacitance as the circuit shows it. L2 lies between M2's drain and M3's source, so M2's drain load is inductive in the band and the Miller effect grows with frequency. `sizing/stage2.sp` therefore measures the gate admittance of a copy of the cascode with L2, M3 and the load in place. At 5.4 GHz and typical the gate shows 485.6 fF and -2.27 mS, against 284.4 fF of Cgs + Cgd with the drain held (3.6 GHz). Cc is ten times the largest in-circuit figure over the corners, and CL takes the typical one. L2 and L3 carry the resistance of the spirals that the schematic draws. The negative conductance at M2's gate, with Ld above its resonance, is what turned the input's resistance negative just above the band when Ld was tuned at 5.4 or 5.8 GHz (`doc/lna.md`, Closure).

## Bias, headroom and current

`sizing/design.sp` runs the sized amplifier on its own bias at each corner. ibias1 (50 uA) is sourced into vb1, which a 2 pF capacitor holds. MD1, two of M1N's 6 um fingers, has its drain held at the inverter's output by MPR, 9 PMOS fingers of 7.5 um by 0.5 um. MPC, one such finger, feeds the diode MND (8 um by 2 um), whose copy MNS returns the current to vb1, so MD1 carries 9 times ibias1 and M1N seven times that. The PMOS gate is fed from the output through Rf in rppd. M2 mirrors ibias2 from MD2 under the replica cascode M3R, with Cc and Ld in place, and vcas is fixed at 0.940 V, the worst corner's vcas_need rounded up to 5 mV. Both gate feeds are the kit's rhigh. ibias1, ibias2, vcas and the 2 pF capacitor are ideal, and each coil carries the series resistance of the spiral that the schematic draws, at that corner. The total counts the bias block at its budget of 1.0 mA, which includes the diodes, in place of the deck's bias currents.

| Corner | Stage 1 | MD1 | Stage 2 | Deck's bias | Total with 1.0 mA of bias | M1N | M1P | M2 | M3 |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3.072 mA | 0.432 mA | 3.043 mA | 0.651 mA | 7.115 mA | 374 mV | 392 mV | 92 mV | 687 mV |
| slow_hot | 3.116 mA | 0.439 mA | 3.037 mA | 0.658 mA | 7.153 mA | 317 mV | 418 mV | 55 mV | 701 mV |
| fast_cold | 2.989 mA | 0.423 mA | 3.042 mA | 0.641 mA | 7.030 mA | 428 mV | 377 mV | 127 mV | 682 mV |

The device columns give VDS minus VDSsat. Every device keeps at least 50 mV, and the total stays under 8 mA at every corner. M2 is the tightest device at slow_hot. MD1 carries 2% to 6% under 9 times ibias1, because MPC's drain sits at MND's gate voltage while MPR's sits at the inverter's output. `sizing/stage2.sp` takes M3's drain through L3's series resistance with R3 across it, as the amplifier has it. Without that, M2 read 49.5 mV at slow_hot in the amplifier.

The kit's models give the feeds and Rf these values (`sizing/resistors.sp`):

| Corner | Feed | Feed, each end to the body | Rf | Rf, each end to the body |
|---|---|---|---|---|
| typical | 200.1 kohm | 2.98 fF | 10.00 kohm | 0.98 fF |
| slow_hot | 218.5 kohm | 2.98 fF | 11.10 kohm | 0.98 fF |
| fast_cold | 174.7 kohm | 2.98 fF | 8.94 kohm | 0.98 fF |

Note that the kit's rppd model puts its capacitance from each end to the body terminal, and between the ends it shows under 0.02 fF. Rf's capacitance therefore loads the output and M1P's gate rather than feeding back between them.

## Ladder fit on the simulated input

Eq. 22 resonates Lg with Cgs + Cgd at 3.6 GHz. On the first schematic that made S11 -3.1 dB at 5.4 GHz: the capacitive feedback makes the gates look like 0.9 to 1.3 pF at 2.4 GHz and 0.33 to 0.49 pF at 5.4 GHz, so the input's reactance without Lg stays near -60 to -88 ohm over the band (`doc/lna.md`, Closure). The sizing therefore fits the ladder on a simulation of the input. Eq. 22 gives its start.

1. `sizing/design.sp` runs the sized amplifier with stage 2 and the feeds, port 1 ahead of Lg with its drawn resistance, Lg coupled to Ld by k (with the drawn sign, negative for these ends), and the gate MIMs as the kit's RF MIM of their sized plate. `.sp` gives Zin and the noise parameters at Lg's input at 31 points from 2.4 to 5.4 GHz, at each corner.
2. For a candidate L1, C1 and Lg, the fit moves Lg from the run's value (a reactance and the difference of the first cuts' resistance in series) and puts L1 with its first-cut resistance, and C1 across it, at the pad. The noise goes through both in the chain form (Hillbrand and Russer's correlation of vn and in, `sizing/equations.tcl`), each coil's resistance noisy at the corner's temperature. NF and NFmin are referred to a 290 K source.
3. A grid of 9 values a side on log steps (L1 1.5 to 8 nH, C1 200 to 1500 fF, Lg 1.5 to 6 nH), then two grids of 9 a side over one step either side of the best. The best ladder keeps NF - NFmin under 0.2 dB and NF under 4.0 dB at every corner and frequency and has the least worst S11; without one, the one over these bounds by least. Values are rounded to 10 pH and 1 fF.
4. k follows the new Lg at the same M, and the input is run again with the fitted ladder. The fit stops when it returns a ladder already run, after at most four rounds, and keeps the best ladder by its own run.

`tests/test_sizing.tcl` holds the chain form against hand values: a series resistor (F = 1 + R Gs), a matched 3 dB pad (F = 2), the round trip of the noise parameters, and a series reactance that moves Zopt by its own value and keeps Fmin.

| Round | L1 | C1 | Lg | Ld | k | Its own run: worst S11, NF, NF - NFmin |
|---|---|---|---|---|---|---|
| 1 (eq. 22) | 1.31 nH | 1490 fF | 3.73 nH | 1.38 nH | 0.0671 | -3.27 dB (fast_cold), 7.25 dB (slow_hot), 2.29 dB (slow_hot) |
| 2 | 4.21 nH | 694 fF | 2.47 nH | 1.38 nH | 0.0824 | -18.63 dB (slow_hot), 3.83 dB (slow_hot), 0.20 dB (slow_hot) |
| 3 | 4.27 nH | 683 fF | 2.47 nH | 1.38 nH | 0.0824 | -18.78 dB (fast_cold), 3.82 dB (slow_hot), 0.20 dB (slow_hot) |

The bound on NF - NFmin is 0.2 dB because the schematic reads more than the deck: with the bound at 0.3 dB the deck read 0.30 dB and the schematic 0.49 dB, 0.01 dB under the row (`doc/lna.md`, Closure, attempt 7). The deck leaves out the bias block, the replica of vcas and the other RF MIMs.

## Noise budget at slow_hot

The budget is taken at 5.4 GHz and 85 C, in cascade, without the transformer. The ladder and Lg carry the drawn coils' resistance at 1.59 times typical (tc1 of 3.53e-3 per kelvin over 58 K, times the high TopMetal2 sheet of 14.5 over 11 mohm/sq). The input devices are the `.sp` noise parameters of stage 1 with its bias loop and rhigh feed, seen from the impedance that the lossy ladder shows the gates. The feed's share is the difference from a run where the feeds are noiseless resistors with the same end capacitance, and Rf's is the difference from a run with an ideal Rf. Stage 2 is the rise in noise factor when Ld, Cc, the cascode and its feed follow stage 1.

| Part | Figure | The plan's budget |
|---|---|---|
| Ladder and Lg (R of L1 7.09 ohm, of Lg 5.15 ohm, available gain -0.76 dB) | 0.92 dB | 1.2 dB |
| Input devices after the ladder (NFmin 1.69 dB, source 35.1 + j59.8 ohm) | 2.64 dB in all | 1.8 dB more |
| of which the stage-1 feed (218.5 kohm at 85 C) | 0.003 dB | |
| of which Rf in rppd against an ideal 10 kohm | -0.007 dB | |
| Stage 2 | 0.87 dB more | 0.4 dB |
| Total | 3.51 dB | 3.3 dB |

The feed adds 0.0011 to the device's noise factor, where a resistor of 218.5 kohm at 358 K gives 0.0008 by hand from (T/290 K) |Zs|^2 / (R Re{Zs}). The rhigh model's head resistance lies in series with its end capacitance, which adds about a third at 5.4 GHz. `tests/test_sizing.tcl` holds the two within a factor of 1.5. The model lumps the capacitance at the ends. A drawn resistor of 61.7 um spreads it along its length, so that at 5.4 GHz its noise would be nearer that of a few tens of kohm, and an extracted feed must be checked.

With the first sizing (eq. 22's ladder, the pair picked at 3.6 GHz) the same budget read 4.91 dB: the gates saw 52 + j160 ohm where Zopt was 36 + j80 ohm. The fitted ladder shows them 35 + j60 ohm, and the total falls to 3.51 dB.

### The budget against the schematic

At slow_hot and 5.4 GHz, the three figures of the same sizes file are:

| Figure | NF at 5.4 GHz, slow_hot | Run |
|---|---|---|
| The budget above (hand ladder, `.sp` of the devices, no transformer) | 3.51 dB | `make sizes`, 2026-12-24 |
| The fit's own run of the ladder (`sizing/design.sp` with Lg coupled to Ld) | 3.82 dB | the same, round 3 |
| The schematic | 3.24 dB | `signoff run signoff/lna.toml`, 2026-12-24 |

The term that differs most is the noise of the amplifier behind Lg, not the ladder and not the transformer. The deck's NFmin at Lg's input is 3.64 dB (referred to 290 K), while the schematic's NFmin at the pad, which also holds L1's loss, is 3.20 dB. The transformer adds no noise on the schematic: with k set to 0 its NF at slow_hot reads 3.20 dB against 3.24 dB (closure study). What in the deck is noisier than the schematic (the ideal bias sources, the ideal Cc with a lumped bottom plate, the ideal output MIM) was not taken apart in this run, so the sizing's noise figures read 0.3 to 0.6 dB high at this point.

## Finger study

Longer fingers raise the gate resistance per um of width, so Re{Zopt*} reaches 50 ohm at a larger width. The larger Cgs + Cgd then lowers the Q of Zopt and shortens Lg, at the cost of a higher NFmin. The study was run with the width picked at 3.6 GHz and eq. 22's ladder, before the closure. It ran `sizing/characterise.tcl` and `sizing/bsnim.tcl` on 2026-12-23 in a copy of `sizing/` with the finger widths and candidate lists changed and every other setting as committed then. It was run before the noise currents were taken at the frequency of use, and was not run again:

| Fingers (NMOS / PMOS) | Pick | Lg | NFmin at slow_hot, 5.4 GHz | After the ladder | Total |
|---|---|---|---|---|---|
| 3 / 5 um (the plan's) | 42 / 105 um | 6.85 nH | 1.26 dB | 4.51 dB | 5.19 dB |
| 6 / 10 um (the fingers kept) | 60 / 150 um | 5.14 nH | 1.66 dB | 4.18 dB | 4.91 dB |
| 9 / 15 um | 72 / 180 um | 4.42 nH | 2.17 dB | 4.36 dB | 5.11 dB |

## What the plan's first cuts were wrong about

| Plan | Sizing | Reason |
|---|---|---|
| M1N and M1P about 120 and 300 um | 84 and 210 um at 6 um fingers, picked at 2.4 GHz (60 and 150 um when picked at 3.6 GHz) | with each finger written as its own instance, the gate resistance is 6.9 and 7.4 ohm, not tens of ohm, so Re{Zopt*} is lower at a given width |
| Lg 6.3 nH for 0.31 pF, about 3 nH for wider devices | 2.47 nH, fitted | the capacitive feedback makes the gates look larger than Cgs + Cgd at the lower edge and smaller at the upper one; eq. 22's 3.73 nH is the fit's start |
| L1 about 2 nH | 4.27 nH with 683 fF, resonant at 2.95 GHz | fitted with Lg for S11 with the noise match held |
| Ld about 5 nH, resonant near 5 GHz | 1.38 nH at 6.2 GHz | CL is 478.1 fF; Ld resonant in the band or near it let Re{Zin} fall below zero just above it |
| k 0.035 to 0.06 | 0.0824 | Ld is small, and Rs,TF is taken at 5.4 GHz (22.4 ohm), not at 50 ohm |
| vcas about 1.1 V | 0.9342 V at slow_hot | 100 fingers of M2 and M3, picked so that the bias block's PMOS source keeps its VSDsat |
| stage 2 adds 0.4 dB | 0.87 dB | measured with Ld, Cc, the cascode and its feed |
| NF 3.3 dB at slow_hot | 3.51 dB in the budget, 3.24 dB on the schematic | 4.98 dB before the ladder was fitted: the noise mismatch at 5.4 GHz, which the plan did not budget |

## Limits of the script

- The coils in the decks carry the resistance of the spirals that `blocks/lna/coils.tcl` draws (20 um wide, 2 um spacing, and the concentric transformer's narrow Ld). The ladder's fit moves Lg and L1 with their first cuts' resistance (octagonal, 20 um, current-sheet inductance of Mohan et al., skin term for a 3 um strip at 5.4 GHz), and the next round runs the drawn coils again.
- L2 and L3 are the plan's first cuts and Cout the deck's; the gain's shape over the band is not sized here (the S21 ripple of the stretch row is 3.1 to 3.3 dB).
- Cgs and Cgd are taken at 3.6 GHz and used at every frequency in the hand equations. The noise currents are measured at 2.4, 3.6 and 5.4 GHz and interpolated between them.
- The equations take gm for the transadmittance, which holds while w Cgd stays well under gm. The PMOS at a tenth of the pair's density misses by up to 25% at 5.4 GHz.
- The budget's cascade leaves the transformer out; the ladder's fit has it. The budget's ports reach the gates through ideal 1 nF capacitors, the fit's through the kit's RF MIMs of the sized plates.
- The bias block's current is its budget of 1.0 mA, not a simulation. ibias1, ibias2 and vcas are ideal in the decks. The bias block's stage bench runs the same devices on the block itself (`doc/bias.md`).
- The sizing's noise figures read 0.3 to 0.6 dB over the schematic's at slow_hot and 5.4 GHz (above), and its NF - NFmin 0.19 dB under it at 2.4 GHz; the fit's bounds carry that difference.
- Stability is not a bound of the sizing. Ld's resonance at 6.2 GHz was chosen by the closure study, which reads mu over 1 to 20 GHz on the schematic (`doc/lna.md`, Closure).
- k of 0.0824 is more than the side-by-side transformer generator reaches (0.041 at the least gap), so the LNA's transformer is concentric (design review P2). The library's side-by-side sample cell keeps the first sizing's coils.
