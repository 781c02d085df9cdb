# Hand sizing of the LNA

The LNA is sized by `sizing/bsnim.tcl` with the method of *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching* (sections II and III). The script writes `blocks/lna/sizes.tcl`, which the schematic and the layout read, and `sizing/report.txt`, which holds every figure of this page. Every figure below is from `make sizes` on 2026-12-24 (ngspice-45, the ihp-sg13g2 kit under `/opt/pdk`, one thread a run), unless its section names another run. The scripts work in SI units throughout (ohm, siemens, farad, henry, hertz and kelvin).

## Running it

```
make sizing   # rebuild the table, sizes file and report under build/sizing and compare them with the committed ones
make sizes    # rebuild them and write them over the committed ones
```

`make sizing` runs in CI before the views are built. It fails when a rebuilt file differs from the committed one, and when a bound is missed: an LC product of the ladder more than 5% off, no stage-2 candidate that keeps vcas_need plus the VSDsat of the bias block's source 50 mV under VDD, a device under 50 mV of VDS minus VDSsat, a total current of 8 mA or more at any corner, or a gate feed under 200 kohm at typical.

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
| `sizing/design.sp` | deck for the sized amplifier on its own bias: currents, headroom, and the `.sp` noise parameters with and without stage 2 |
| `sizing/characterise.tcl` | runs the first four decks at each corner of the specification and writes `sizing/devices.tcl` |
| `sizing/devices.tcl` | device table, per um of width, generated |
| `sizing/bsnim.tcl` | the sizing itself; also runs `sizing/design.sp` and writes the sizes file and the report |
| `sizing/equations.tcl`, `sizing/sizing.tcl`, `sizing/budget.tcl` | noise-parameter equations, ladder, coil first cut, bounds, report |
| `sizing/library.tcl` | sources every Tcl file of the sizing, for both scripts and the tests |

The device values come from runs of the kit's models with `rfmode=1`, `PDK=ihp-sg13g2`, the kit's `.spiceinit` and the sections `cornerMOSlv`, `cornerRES` and `cornerCAP` of each corner. `sizing/inverter.sp` sets the pair's bias, and `sizing/device.sp` then takes each device on its own at the pair's current and VDS. gm, gds, gmb and the gate resistance `rg` are the model's operating-point outputs. Cgs and Cgd come from each device's Y parameters at 3.6 GHz (Cgd = -Im{Y12}/w, Cgs = Im{Y11 + Y12}/w), because the operating-point capacitances of the RF card leave out the overlap and follow the non-quasi-static charge model.

The noise currents are taken at the frequency where they are used, from `.noise` runs of the device at 2.4, 3.6 and 5.4 GHz. A copy of the device has its gate and drain held by voltage sources, and the runs read the noise currents into both shorts, their sum, and their sum with the gate current turned by 90 degrees in a capacitor. From these come the drain noise, the induced gate noise and the imaginary part of their correlation. The gate resistance's own noise is taken out of each run, because the equations carry it as `rg`. Everything else the card holds stays in, the bulk network among it. Between the three frequencies the drain noise and the correlation are interpolated linearly, and the gate noise along f squared.

## Chosen values

The inverter pair is picked at 3 mA from candidates of NMOS fingers 4 to 24 (PMOS 1.5 times as many, the plan's width ratio of 2.5). The pick is the candidate whose Re{Zopt*} at 3.6 GHz is nearest 50 ohm.

| Value | Sized | Rule |
|---|---|---|
| M1N | 10 fingers of 6 um (60 um), both gate ends | width pick, Re{Zopt*} 49.9 ohm at 3.6 GHz |
| M1P | 15 fingers of 10 um (150 um), both gate ends | width pick |
| L1 with C1 across it | 5.50 nH, 355 fF | eq. 22; L1 from the list 0.5 to 6 nH with the least worst noise figure over the band |
| Lg | 5.14 nH | eq. 22 with Cgs + Cgd = 380.3 fF |
| Ld | 1.63 nH | eq. 28 with CL = 470.8 fF, resonant at f0,IF = 5.74 GHz (eq. 27) |
| M | 0.1901 nH | eq. 31 with Cgs alone (257.8 fF) and gm 45.28 mS, Rs,TF = Re{Zopt*} at 5.4 GHz = 33.4 ohm |
| k | 0.0657 | M / sqrt(Lg Ld) |
| Cc | 5.19 pF | ten times M2's largest gate capacitance in the circuit at 5.4 GHz (518.3 fF), a plate of 58.8 um with 32.9 fF of bottom plate |
| M2, M3 | 100 fingers of 1.35 um (135 um) | the smallest candidate that meets the vcas bound |
| MD2, M3R | 4 fingers each of M2's and M3's finger, at ibias2 = 120 uA | 4 x 3 mA / 100 |
| vcas | 0.8932, 0.9342 and 0.8549 V | Vgs3 + Vdsat2 + 50 mV plus the drop in L2, at typical, slow_hot and fast_cold |
| MD1 | 2 fingers of 6 um at 13 x ibias1 (ibias1 = 50 uA) | the bias block's decision |
| Gate feeds | rhigh, 0.5 um by 61.7 um, 200.1 kohm at typical | at least 200 kohm |
| Cgn, Cgp | 3.81 pF each | ten times Cgs + Cgd of the pair (380.3 fF), the MIMs from Lg to each gate |
| Ccas | 3.04 pF | ten times Cgs + Cgd of M3, taken from M2 of the same size with its drain held (303.1 fF, the largest over the corners), the bypass of vcas |
| L2, L3, R3 | 2 nH, 6 nH, 150 ohm (rppd, 4 um by 2.04 um) | the plan's first cuts, not derived here |
| Cout | 2 pF | first cut of the sizing's deck, not derived here |
| Rf | rppd, 0.5 um by 19.42 um, 10.00 kohm at typical | the paper's section IV |

M is positive in the sense that makes Rs,TF = gm M / Cgs positive, as a source inductor would. On the LNA's schematic the coils' ends make that sense a negative M from LA to LB of each coil, and the transformer generator winds Ld for it (`doc/lna.md`, Coils).

## Hand and simulated noise parameters

The hand figures are eqs. 13 to 15 and 19 for one equivalent device. The NMOS and PMOS add their gm, Cgs, Cgd and noise currents, and their gate resistances are weighted by gm squared. ngspice's `.sp` noise parameters of the same pair are the second simulation. At 3.6 GHz and typical, the hand Re{Zopt*} is 8.1% under the simulated one (bound 20%) and the hand NFmin 0.10 dB under it (bound 0.3 dB), so the pick follows the hand equations.

| Corner | Frequency | Re{Zopt*} hand / `.sp` | Im{Zopt*} hand / `.sp` | NFmin hand / `.sp` | Rn hand / `.sp` |
|---|---|---|---|---|---|
| typical | 2.4 GHz | 74.5 / 80.9 ohm | -180.9 / -174.2 ohm | 0.51 / 0.57 dB | 30.2 / 30.2 ohm |
| typical | 3.6 GHz | 49.9 / 54.3 ohm | -120.6 / -116.1 ohm | 0.75 / 0.85 dB | 30.1 / 30.0 ohm |
| typical | 5.4 GHz | 33.4 / 36.5 ohm | -80.4 / -77.5 ohm | 1.12 / 1.26 dB | 30.0 / 29.8 ohm |
| slow_hot | 5.4 GHz | 32.6 / 35.7 ohm | -82.7 / -80.1 ohm | 1.35 / 1.51 dB | 39.9 / 39.5 ohm |
| fast_cold | 5.4 GHz | 33.7 / 36.8 ohm | -77.3 / -74.3 ohm | 0.87 / 0.99 dB | 21.2 / 21.1 ohm |

Of the terms of eq. 13, the gate resistance term is furthest off (-11.5%), against -3.2% for Gn and +3.9% for the capacitance term. The report lists every candidate and the other corners. Each device alone agrees with its own `.sp` within 1.5% on Re{Zopt*} and 0.03 dB on NFmin at the pair's current density (the fixed list below, 6 um fingers at typical), so the difference at the pair comes from folding the NMOS and the PMOS into one equivalent device.

### Noise currents at the frequency of use

Before this run the drain noise was the model's operating-point `sid` and the gate noise its 1 kHz `sig` scaled as f squared. The report compares both with the `.noise` figures of the picked devices at typical and 3.6 GHz:

| Device | Drain noise over the operating-point figure | Bulk network's share, run / card | Gate noise over the f squared law from 1 kHz | Correlation, run / operating point |
|---|---|---|---|---|
| M1N | +3.5% | 2.8% / 2.8% | 1.04 times | 0.361 / 0.405 |
| M1P | +1.8% | 0.8% / 0.8% | 1.02 times | 0.394 / 0.417 |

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
| 60 | slow_hot | 1.0309 + 0.1779 V | -8.8 mV |
| 80 | slow_hot | 0.9740 + 0.1769 V | 49.1 mV |
| 100 | slow_hot | 0.9342 + 0.1767 V | 89.1 mV |
| 120 | slow_hot | 0.9042 + 0.1765 V | 119.2 mV |
| 140 | slow_hot | 0.8805 + 0.1764 V | 143.0 mV |

The margin column is what remains under 1.2 V, and the bound asks for 50 mV of it. At 100 fingers the figures at each corner are the following. vcas_need - Vgs3 is what the bias block's replica must add under its M3 finger diode. The margin at the bias block's lowest supply of 1.08 V is printed but does not gate the sizing.

| Corner | vcas_need | Vgs3 | Vdsat2 | VSDsat | vcas_need - Vgs3 | Margin at 1.2 V | Margin at 1.08 V |
|---|---|---|---|---|---|---|---|
| typical | 0.8932 V | 0.6283 V | 0.2045 V | 0.1542 V | 0.2648 V | 152.7 mV | 26.7 mV |
| slow_hot | 0.9342 V | 0.6594 V | 0.2124 V | 0.1767 V | 0.2748 V | 89.1 mV | -38.9 mV |
| fast_cold | 0.8549 V | 0.6037 V | 0.1934 V | 0.1283 V | 0.2513 V | 216.8 mV | 91.7 mV |

At 1.08 V the source has less than its VSDsat at slow_hot. The bias block's stage bench runs there, and M2 keeps at least 92 mV at 1.08 V (`doc/bias.md`).

Cc and Ld are derived from M2's gate capacitance as the circuit shows it. L2 lies between M2's drain and M3's source, so M2's drain load is inductive in the band and the Miller effect grows with frequency. `sizing/stage2.sp` therefore measures the gate admittance of a copy of the cascode with L2, M3 and the load in place. At 5.4 GHz and typical the gate shows 478.2 fF and -2.77 mS, against 284.4 fF of Cgs + Cgd with the drain held (3.6 GHz). Cc is ten times the largest in-circuit figure over the corners, and CL takes the typical one. The negative conductance at M2's gate is a stability concern for the LNA schematic, which must check it with the full load.

## Bias, headroom and current

`sizing/design.sp` runs the sized amplifier on its own bias at each corner. ibias1 (50 uA) is sourced into vb1, which a 2 pF capacitor holds. MD1, two of M1N's 6 um fingers, has its drain held at the inverter's output by MPR, 13 PMOS fingers of 7.5 um by 0.5 um. MPC, one such finger, feeds the diode MND (8 um by 2 um), whose copy MNS returns the current to vb1, so MD1 carries 13 times ibias1 and M1N five times that. The PMOS gate is fed from the output through Rf in rppd. M2 mirrors ibias2 from MD2 under the replica cascode M3R, with Cc and Ld in place, and vcas is fixed at 0.935 V, the worst corner's vcas_need rounded up to 5 mV. Both gate feeds are the kit's rhigh. ibias1, ibias2, vcas and the 2 pF capacitor are ideal, and each coil carries the series resistance of its first cut at that corner. The total counts the bias block at its budget of 1.0 mA, which includes the diodes, in place of the deck's bias currents.

| Corner | Stage 1 | MD1 | Stage 2 | Deck's bias | Total with 1.0 mA of bias | M1N | M1P | M2 | M3 |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3.084 mA | 0.619 mA | 3.045 mA | 0.837 mA | 7.129 mA | 309 mV | 408 mV | 88 mV | 693 mV |
| slow_hot | 3.123 mA | 0.629 mA | 3.040 mA | 0.848 mA | 7.163 mA | 248 mV | 436 mV | 51 mV | 707 mV |
| fast_cold | 3.009 mA | 0.605 mA | 3.043 mA | 0.822 mA | 7.052 mA | 368 mV | 390 mV | 123 mV | 687 mV |

The device columns give VDS minus VDSsat. Every device keeps at least 50 mV, and the total stays under 8 mA at every corner. M2 is the tightest device at slow_hot. MD1 carries 4% to 6% under 13 times ibias1, because MPC's drain sits at MND's gate voltage while MPR's sits at the inverter's output. `sizing/stage2.sp` takes M3's drain through L3's series resistance with R3 across it, as the amplifier has it. Without that, M2 read 49.5 mV at slow_hot in the amplifier.

The kit's models give the feeds and Rf these values (`sizing/resistors.sp`):

| Corner | Feed | Feed, each end to the body | Rf | Rf, each end to the body |
|---|---|---|---|---|
| typical | 200.1 kohm | 2.98 fF | 10.00 kohm | 0.98 fF |
| slow_hot | 218.5 kohm | 2.98 fF | 11.10 kohm | 0.98 fF |
| fast_cold | 174.7 kohm | 2.98 fF | 8.94 kohm | 0.98 fF |

Note that the kit's rppd model puts its capacitance from each end to the body terminal, and between the ends it shows under 0.02 fF. Rf's capacitance therefore loads the output and M1P's gate rather than feeding back between them.

## Noise budget at slow_hot

The budget is taken at 5.4 GHz and 85 C, in cascade. The ladder and Lg carry the first-cut coil resistance at 1.59 times typical (tc1 of 3.53e-3 per kelvin over 58 K, times the high TopMetal2 sheet of 14.5 over 11 mohm/sq). The input devices are the `.sp` noise parameters of stage 1 with its bias loop and rhigh feed, seen from the impedance that the lossy ladder shows the gates. The feed's share is the difference from a run where the feeds are noiseless resistors with the same end capacitance, and Rf's is the difference from a run with an ideal Rf. Stage 2 is the rise in noise factor when Ld, Cc, the cascode and its feed follow stage 1.

| Part | Figure | The plan's budget |
|---|---|---|
| Ladder and Lg (R of L1 8.03 ohm, of Lg 7.68 ohm, available gain -0.74 dB) | 0.90 dB | 1.2 dB |
| Input devices after the ladder (NFmin 1.62 dB, source 52.2 + j159.7 ohm) | 4.18 dB in all | 1.8 dB more |
| of which the stage-1 feed (218.5 kohm at 85 C) | 0.008 dB | |
| of which Rf in rppd against an ideal 10 kohm | -0.004 dB | |
| Stage 2 | 0.80 dB more | 0.4 dB |
| Total | 4.98 dB | 3.3 dB |

The feed adds 0.0041 to the device's noise factor, where a resistor of 218.5 kohm at 358 K gives 0.0031 by hand from (T/290 K) |Zs|^2 / (R Re{Zs}). The rhigh model's head resistance lies in series with its end capacitance, which adds about a third at 5.4 GHz. `tests/test_sizing.tcl` holds the two within a factor of 1.5. The model lumps the capacitance at the ends. A drawn resistor of 61.7 um spreads it along its length, so that at 5.4 GHz its noise would be nearer that of a few tens of kohm, and an extracted feed must be checked.

The total is over the specification's 4.5 dB, and stage 2 now costs 0.80 dB, against 0.73 dB with 30 fingers in `make sizing` of 2026-12-24 before stage 2 was sized again. Most of the rest is noise mismatch at the band edge. Zopt of the pair has a Q of 2.2 to 2.4 (Re and Im both fall as 1/f), while Lg resonates with Cgs + Cgd at 3.6 GHz by eq. 22. At 5.4 GHz the gates see 52 + j160 ohm where Zopt is 36 + j80 ohm. A shunt L1 with C1 across it cannot correct that, and the L1 that least hurts the worst-case noise is near the top of its list. The LNA schematic's issue must bring the total under 4.5 dB. Its levers are wider coils (the 20 um first cut gives 0.90 dB for the ladder, and a study run with 10 um coils gave 1.36 dB), a lower Q of Zopt, and more stage-1 gain ahead of stage 2.

## Finger study

Longer fingers raise the gate resistance per um of width, so Re{Zopt*} reaches 50 ohm at a larger width. The larger Cgs + Cgd then lowers the Q of Zopt and shortens Lg, at the cost of a higher NFmin. The study ran `sizing/characterise.tcl` and `sizing/bsnim.tcl` on 2026-12-23 in a copy of `sizing/` with the finger widths and candidate lists changed and every other setting as committed. It was run before the noise currents were taken at the frequency of use, and was not run again:

| Fingers (NMOS / PMOS) | Pick | Lg | NFmin at slow_hot, 5.4 GHz | After the ladder | Total |
|---|---|---|---|---|---|
| 3 / 5 um (the plan's) | 42 / 105 um | 6.85 nH | 1.26 dB | 4.51 dB | 5.19 dB |
| 6 / 10 um (committed) | 60 / 150 um | 5.14 nH | 1.66 dB | 4.18 dB | 4.91 dB |
| 9 / 15 um | 72 / 180 um | 4.42 nH | 2.17 dB | 4.36 dB | 5.11 dB |

## What the plan's first cuts were wrong about

| Plan | Sizing | Reason |
|---|---|---|
| M1N and M1P about 120 and 300 um | 60 and 150 um at 6 um fingers, 42 and 105 um at the plan's 3 um fingers | with each finger written as its own instance, the gate resistance is 6.9 and 7.4 ohm, not tens of ohm, so Re{Zopt*} is lower at a given width |
| Lg 6.3 nH for 0.31 pF, about 3 nH for wider devices | 5.14 nH for 380 fF | Cgs + Cgd is 1.7 fF per um of NMOS and 1.9 fF per um of PMOS once the overlap is counted |
| L1 about 2 nH | 5.50 nH | the shunt resonator harms the noise at the band edges less when L1 is large |
| Ld about 5 nH, resonant near 5 GHz | 1.63 nH at 5.74 GHz | eq. 27 puts f0,IF at 5.74 GHz, and CL is 470.8 fF because M2 has 100 fingers and its gate shows 1.7 times Cgs + Cgd in the circuit |
| k 0.035 to 0.06 | 0.0657 | Ld is small, and Rs,TF is taken at 5.4 GHz (33.4 ohm), not at 50 ohm |
| vcas about 1.1 V | 0.9342 V at slow_hot | 100 fingers of M2 and M3, picked so that the bias block's PMOS source keeps its VSDsat |
| stage 2 adds 0.4 dB | 0.80 dB | measured with Ld, Cc, the cascode and its feed |
| NF 3.3 dB at slow_hot | 4.98 dB | the noise mismatch at 5.4 GHz, which the plan did not budget, and the wider stage 2 |

## Limits of the script

- The coil resistances come from a first cut of each spiral (octagonal, TopMetal2 20 um wide, 2 um spacing, current-sheet inductance of Mohan et al., skin term for a 3 um strip at 5.4 GHz). The spiral generator replaces them with drawn geometry.
- L2, L3 and R3 are the plan's first cuts, and the gain is not sized here.
- Cgs and Cgd are taken at 3.6 GHz and used at every frequency. The noise currents are measured at 2.4, 3.6 and 5.4 GHz and interpolated between them.
- The equations take gm for the transadmittance, which holds while w Cgd stays well under gm. The PMOS at a tenth of the pair's density misses by up to 25% at 5.4 GHz.
- The transformer's feedback is noiseless and does not enter the noise parameters. The ports of the decks reach the gates through ideal 1 nF capacitors, and the separate coupling capacitors of the two gates are not sized.
- The bias block's current is its budget of 1.0 mA, not a simulation. ibias1, ibias2 and vcas are ideal in the decks. The bias block's stage bench runs the same devices on the block itself (`doc/bias.md`).
- k of 0.0657 is more than the side-by-side transformer generator reaches with these coils (0.041 at the least gap), so the LNA's transformer cannot be drawn side by side until the coils or the form change (design review P2). The library's side-by-side sample cell keeps the first sizing's coils.
