# Hand sizing of the LNA

The LNA is sized by `sizing/bsnim.tcl` with the method of *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching* (sections II and III). The script writes `blocks/lna/sizes.tcl`, which the schematic and the layout read, and `sizing/report.txt`, which holds every figure of this page. Every figure below is from `make sizing` on 2026-12-24 (ngspice-45, the ihp-sg13g2 kit under `/opt/pdk`, one thread a run), unless its section names another run. The scripts work in SI units throughout (ohm, siemens, farad, henry, hertz and kelvin).

## Running it

```
make sizing   # rebuild the table, sizes file and report under build/sizing and compare them with the committed ones
make sizes    # rebuild them and write them over the committed ones
```

`make sizing` runs in CI before the views are built. It fails when a rebuilt file differs from the committed one, and when a bound is missed: an LC product of the ladder more than 5% off, a device under 50 mV of VDS minus VDSsat, or a total current of 8 mA or more at any corner.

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
| `sizing/stage2.sp` | deck for the cascode on its own mirror: vcas at Vgs3 + Vdsat2 + 50 mV, M2's input capacitance |
| `sizing/design.sp` | deck for the sized amplifier on its own bias: currents, headroom, and the `.sp` noise parameters with and without stage 2 |
| `sizing/characterise.tcl` | runs the first three decks at each corner of the specification and writes `sizing/devices.tcl` |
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
| Ld | 8.20 nH | eq. 28 with CL = 93.6 fF, resonant at f0,IF = 5.74 GHz (eq. 27) |
| M | 0.1901 nH | eq. 31 with Cgs alone (257.8 fF) and gm 45.28 mS, Rs,TF = Re{Zopt*} at 5.4 GHz = 33.4 ohm |
| k | 0.0293 | M / sqrt(Lg Ld) |
| Cc | 970 fF | ten times M2's largest gate capacitance (97.0 fF), a plate of 25.4 um with 9.3 fF of bottom plate |
| M2, M3 | 30 fingers of 1.35 um (40.5 um) | the plan's first cut |
| vcas | 1.205 V | Vgs3 + Vdsat2 + 50 mV plus the drop in L2, at slow_hot, the worst corner |
| L2, L3, R3 | 2 nH, 6 nH, 150 ohm | the plan's first cuts, not derived here |
| Rf | 10 kohm | the paper's section IV |

M is positive in the sense that makes Rs,TF = gm M / Cgs positive, as a source inductor would. The transformer generator must map that sense to the winding directions of both coils.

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

## Bias, headroom and current

`sizing/design.sp` runs the sized amplifier on its own bias at each corner. The NMOS gate of stage 1 sits on a mirror diode of one 2 um finger at 100 uA, and the PMOS gate is fed from the output through Rf. M2 mirrors 100 uA from a diode of one finger under a replica cascode, with Cc and Ld in place, and vcas is fixed at 1.205 V. The reference currents, gate feeds and coils are ideal, and each coil carries the series resistance of its first cut at that corner. The bias block itself is counted at the plan's budget of 0.4 mA, because it is not built yet.

| Corner | Stage 1 | Stage 2 | Total with 0.4 mA of bias | M1N | M1P | M2 | M3 |
|---|---|---|---|---|---|---|---|
| typical | 3.432 mA | 3.021 mA | 6.853 mA | 287 mV | 413 mV | 103 mV | 504 mV |
| slow_hot | 3.316 mA | 3.013 mA | 6.729 mA | 235 mV | 440 mV | 53 mV | 531 mV |
| fast_cold | 3.526 mA | 3.026 mA | 6.952 mA | 336 mV | 397 mV | 146 mV | 486 mV |

The device columns give VDS minus VDSsat. Every device keeps at least 50 mV, and the total stays under 8 mA at every corner. M2 is the tightest device at slow_hot. M2 carries 3.01 to 3.03 mA through its own bias with Cc in place, so Ld no longer sets its gate. Stage 1 draws 14% more than the 3 mA it is sized at, because a mirror diode of one narrow finger does not match M1N's 6 um fingers. Unit-matched mirrors come with the bias block.

## Noise budget at slow_hot

The budget is taken at 5.4 GHz and 85 C, in cascade. The ladder and Lg carry the first-cut coil resistance at 1.59 times typical (tc1 of 3.53e-3 per kelvin over 58 K, times the high TopMetal2 sheet of 14.5 over 11 mohm/sq). The input devices are the `.sp` noise parameters of stage 1 with its bias feeds, seen from the impedance that the lossy ladder shows the gates. Stage 2 is the rise in noise factor when Ld, Cc and the cascode follow stage 1.

| Part | Figure | The plan's budget |
|---|---|---|
| Ladder and Lg (R of L1 8.03 ohm, of Lg 7.68 ohm, available gain -0.74 dB) | 0.90 dB | 1.2 dB |
| Input devices after the ladder (NFmin 1.66 dB, source 52.2 + j159.7 ohm) | 4.18 dB in all | 1.8 dB more |
| Stage 2 | 0.73 dB more | 0.4 dB |
| Total | 4.91 dB | 3.3 dB |

The total is over the specification's 4.5 dB. Most of it is noise mismatch at the band edge. Zopt of the pair has a Q of 2.2 to 2.4 (Re and Im both fall as 1/f), while Lg resonates with Cgs + Cgd at 3.6 GHz by eq. 22. At 5.4 GHz the gates see 52 + j160 ohm where Zopt is 36 + j80 ohm. A shunt L1 with C1 across it cannot correct that, and the L1 that least hurts the worst-case noise is near the top of its list. The LNA schematic's issue must bring the total under 4.5 dB. Its levers are wider coils (the 20 um first cut gives 0.90 dB for the ladder, and a study run with 10 um coils gave 1.36 dB), a lower Q of Zopt, and more stage-1 gain ahead of stage 2.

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
| Ld about 5 nH, resonant near 5 GHz | 8.20 nH at 5.74 GHz | eq. 27 puts f0,IF at 5.74 GHz, and CL is only 93.6 fF because Cc is ten times M2's gate |
| k 0.035 to 0.06 | 0.0293 | Lg and Ld are both larger than planned, and Rs,TF is taken at 5.4 GHz (33.4 ohm), not at 50 ohm |
| vcas about 1.1 V | 1.205 V | slow_hot needs Vgs3 of 0.84 V, and L2's resistance takes 12 mV of M2's headroom |
| stage 2 adds 0.4 dB | 0.73 dB | measured with Ld, Cc and the cascode |
| NF 3.3 dB at slow_hot | 4.91 dB | the noise mismatch at 5.4 GHz, which the plan did not budget |

## Limits of the script

- The coil resistances come from a first cut of each spiral (octagonal, TopMetal2 20 um wide, 2 um spacing, current-sheet inductance of Mohan et al., skin term for a 3 um strip at 5.4 GHz). The spiral generator replaces them with drawn geometry.
- L2, L3 and R3 are the plan's first cuts, and the gain is not sized here.
- Cgs and Cgd are taken at 3.6 GHz and used at every frequency. The noise currents are measured at 2.4, 3.6 and 5.4 GHz and interpolated between them.
- The equations take gm for the transadmittance, which holds while w Cgd stays well under gm. The PMOS at a tenth of the pair's density misses by up to 25% at 5.4 GHz.
- The transformer's feedback is noiseless and does not enter the noise parameters. The ports of the decks reach the gates through ideal 1 nF capacitors, and the separate coupling capacitors of the two gates are not sized.
- The bias block's current is its budget, not a simulation.
