# Design review

The findings of *Design review of the first release* are fixed in the architecture. Most of the parts that carry those fixes are not built yet, so most findings below are open. Each row names the part whose issue builds the fix, and the test or run that must show it. When you build one of these parts, take its rows as requirements and close them with the named test. Equation numbers refer to *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching*.

## Findings of the first review

| Id | Finding | Status | Test or run that shows it |
|---|---|---|---|
| O1, L2, B3 | vcas at 0.9 V leaves M2 in triode and short of its 3 mA | closed in the sizing: vcas is 1.205 V, and M2 keeps 53 mV at slow_hot, its worst corner (`make sizing`, 2026-12-23); open for the dc bench of the LNA schematic and the crossings | the sizing report's headroom table at three corners, and the dc bench's VDS minus VDSsat of M1N, M1P, M2 and M3 at every corner and crossing |
| O2 | Ld carries the inverter output voltage to the gate of M2 | closed in the sizing: with Cc of 970 fF in place, M2 carries 3.01 to 3.03 mA through its own bias (`make sizing`, 2026-12-23); open for the LNA schematic | the sizing report's stage-2 current, and the schematic operating point with the M2 current within 10% of 3 mA |
| O3, L4 | the own extraction writes the same netlist when the secondary is cut | closed for the coil cells: `models/extract.tcl` writes only the coils that the kit's deck finds, and a coupling card only when both coils of a transformer were found; open for the LNA's extraction and its fault, which must open the secondary in a lead (C1) | `cut_not_written`, `cut_no_card` and `cut_ngspice_runs` in `tests/test_extract.tcl` on the sample transformer with its underpass cut, and the fault `secondary_opened_s11` passing clean, failing patched and not crashing |
| O4 | the sign of the coupling card is not tied to the drawn winding | closed for the generators: M is a Neumann integral over the centre lines walked from LA to LB, the card carries its sign, and the coupling bench reads k = +0.029686 at typical through the extraction of a transformer whose secondary is drawn clockwise (`signoff run signoff/coupling.toml`, 2026-12-23); open for Re{Zin} of the LNA | `mirror_flips`, `reverse_first_flips` and `reverse_second_flips` in `tests/test_mutual.tcl`, `side_ccw`, `side_cw`, `concentric_ccw` and `concentric_cw` in `tests/test_transformer.tcl`, the coupling bench, and Re{Zin} at 5.4 GHz rising with k |
| O5, L3 | NF is read with the source away from 290 K and with the load's noise counted | open, built in the issue that builds the LNA schematic and benches | 3 dB pad reads 3.07 dB at 27 C and 3.48 dB at 85 C within 0.02 dB, and the fit agrees with the `.sp` NFmin at 3.6 GHz within 0.05 dB |
| L1 | no rppd reference of the form V/R with a fixed V stays within 10% | open, built in the issue that builds the bias block | `iout` bench at three corners and three supplies, with the crossings recorded |
| L5 | the hand Re{Zopt*} is off by a factor of two, and a halved input width hardly moves NF | closed for the sizing: the hand Re{Zopt*} is 6.8% under `.sp` at 3.6 GHz (`make sizing`, 2026-12-23); open for the three input-width faults, which come with the LNA benches | the agreement line of `sizing/report.txt`, and the three input-width faults in CI |
| B1 | Lg is a third of the eq. 22 value, and C1 is drawn in series | closed for the sizing: Lg is 5.14 nH from eq. 22, C1 is placed across L1, and `plan_c1_in_series_fails` and `plan_lg_2nH_fails` in `tests/test_sizing.tcl` fail the plan's values; open for the noise bench at tt | the two sizing cases, and the noise bench at tt |
| B2 | k and M are two to five times too large, and the risk was stated in the wrong sense | closed for the sizing: M is 0.1925 nH from eq. 31 with Cgs alone, and k is 0.0296 (`make sizing`, 2026-12-23); closed for the transformer generator, which places Lg and Ld 31.06 um apart for k = 0.02965 and M = 0.1925 nH; open for S11 at tt | the Neumann integral against Maxwell's and Grover's formulas at three spacings each in `tests/test_mutual.tcl`, the `transformer_for` cases of `tests/test_transformer.tcl`, and S11 at tt |
| B4 | NF at slow_hot is read low because the coil resistance lacks tc1 and the high sheet | closed for the sizing's budget, which takes the coils at 1.59 times typical and reads 4.91 dB (`make sizing`, 2026-12-23); closed for the coil model, whose resistance at 85 C is 1.20 times typical from tc1 and 1.59 times with the high sheet; open for the noise bench | `hot_high_ratio`, `factor_85` and `heat_alone` in `tests/test_spiral.tcl`, the R cases at 85 C of `tests/test_inductor_model.tcl` in ngspice, and the noise bench at slow_hot |
| B5 | the CI time figure is not built up from runs | open until the LNA benches exist; `doc/ci_time.md` holds the table for the sizing, the primitives with the coil cells and their extraction, the coupling bench and the empty LNA and bias configurations (94 s on two cores) | `doc/ci_time.md` from timed runs under `taskset -c 0,1`, at most 50 minutes in all |

## Findings while building

| Id | Finding | Status | Test or run that shows it |
|---|---|---|---|
| G1 | The kit model adds its 40 ohm `rgo` once per instance, so M1N written as one instance with ng=40 has 41.0 ohm of gate resistance, while the extracted layout (40 single-finger instances) has 2.0 ohm | closed: `rg` is the extracted form's figure, RF devices are written one finger times m, and the sizing decks write the pair so | `one_instance_rgo_once` in `tests/test_gate_resistance.tcl` and `schematic_GN`, `schematic_GP`, `caught_ng40_*` in `tests/test_rf_instances.tcl` |
| G2 | The kit's MOS subcircuits pass ngcon=2 to the card whatever the drawing, so an array drawn with one gate end is simulated after extraction as contacted at both ends | open, for the LNA layout, whose RF devices are drawn with both ends; `rg` of a one-end array is the card's figure with one contact, which the kit's subcircuit cannot simulate | read from the kit's low-voltage MOS subcircuits; every both-ends card run in `tests/test_gate_resistance.tcl` checks the subcircuit against the card at ngcon=2 |

## Findings of the sizing

| Id | Finding | Status | Test or run that shows it |
|---|---|---|---|
| S1 | ngspice's `.sp` refers NF, NFmin and Rn to the circuit's temperature, not to 290 K, so every `.sp` noise figure of a hot corner reads low (a 3 dB pad reads 3.01 dB at 85 C, where 3.49 dB is right) | closed for the sizing, which scales Rn and Fmin - 1 by T/290 K; open for the LNA's noise bench, whose comparison with `.sp` NFmin must scale it too | `pad_nf_at_290K_27` and `pad_nf_at_290K_85` in `tests/test_sizing_sim.tcl` |
| S2 | The sizing's noise budget at slow_hot and 5.4 GHz is 4.91 dB, over the 4.5 dB limit, mostly from noise mismatch: Zopt has a Q of 2.2 to 2.4, and Lg resonates at 3.6 GHz by eq. 22 | open, for the issue that builds the LNA schematic and benches; `lna:spec:nf` stays pending | the noise budget of `sizing/report.txt` (`make sizing`, 2026-12-23), and the noise bench at slow_hot |
| S3 | A stage-1 mirror diode of one 2 um finger gives 3.43 mA at typical where the pair is sized at 3 mA, because it does not match M1N's 6 um fingers | open, for the bias block, whose mirrors are unit-matched | the stage-1 current of the sizing report and of the primitives' stage-1 bench |

## Findings of the review after the first cells

| Id | Finding | Status | Test or run that shows it |
|---|---|---|---|
| R1 | The library's gate resistance agreed with the card at one size only. A random draw of twelve geometries (seed 72031) had ten outside 25% of the card, all above it, because the generator mixed the card's sheet values with the drawn length and its own contact terms | closed: `rg` is the card's closed form for the extracted array, and `rg_drawn` is the physical estimate beside it | the fixed list of 28 geometries in `tests/cases/gate_resistance/geometries.txt`, which holds the twelve, against the simulated card within 10% in `tests/test_gate_resistance.tcl`; every one agreed, the worst by 3.8e-13 (run of 2026-12-23) |
| R2 | Signoff's Magic extraction writes one instance per finger and no `rfmode`, so the kit's subcircuit selects the quasi-static card, which keeps RINT but has no RSHG and no RGO | closed for schematics, which carry `rfmode=1`; open for the own extraction of the LNA, which must write `rfmode=1` on every MOS instance. That rule stands in the reason of the pending row `mandrel:build:lna_extraction`, because signoff's extraction cannot carry it | `caught_extracted_as_written_*` and `extracted_rfmode_*` in `tests/test_rf_instances.tcl`: the stage-1 pair as signoff extracted it simulates 0.8349 ohm at GN and 0.0166 ohm at GP, and with `rfmode=1` added 2.0080 and 1.1559 ohm, equal to the card (run of 2026-12-23) |

## Findings of the coil generators

| Id | Finding | Status | Test or run that shows it |
|---|---|---|---|
| C1 | The kit's deck joins TopMetal1 and TopMetal2 into one inductor core, so the underpass joins every turn that it crosses. A coil opened between its turns, for example without a bridge, is still found; only an opening in a lead or in the underpass below its last crossing drops it | open, for the LNA's fault `secondary_opened`, which must open the secondary in a lead; the own extraction cannot see the other openings | `bridge_not_written` in `tests/test_extract.tcl`, a listed miss, and the cut underpass, which is seen |
| C2 | The deck counts the turns of a coil by its pieces of TopMetal2 and derives the inner diameter from that count, so a spiral with an underpass reads as one turn with d = dout - 2w | closed: each turn is one piece of TopMetal2, bridged to the next on TopMetal1, and the deck reads w, s, d and nr_r as drawn on every sample coil | the sample cells' LVS in `signoff run signoff/primitives.toml` (2026-12-23), with the schematics in the deck's form, and the 1% match of the own extraction |
| C3 | Inside an IND marker the deck takes TopMetal1 and TopMetal2 as inductor core, so a port label there names no net and signoff's LVS finds no label for the port | closed: the leads go on 4 um past the marker, where the ports are labelled | the coil cells' LVS |
| C4 | signoff's `spice.include` reaches every run of a configuration, and a coupling card stops every bench whose DUT lacks the named inductors with "coupling to non-existent inductor" | closed for the samples: the transformer's bench has its own configuration, `signoff/coupling.toml`; the LNA's benches all drive the LNA, so its card fits its configuration | `signoff run signoff/coupling.toml` (SIGNOFF PASS) and the stage-1 bench of `signoff run signoff/primitives.toml`, which passes without the card (2026-12-23) |
| C5 | signoff's `rebuilt` check reads every `.lib` file as Liberty and cannot compare the SPICE model libraries | open as the `tool:` row `primitives:rebuilt:models/inductor2*.lib`, which leaves `primitives` at SIGNOFF OPEN; `make models` rebuilds both libraries and fails on a difference in its stead | the `models` stage of `make views`, and `rebuilt_inductor2.lib` and `rebuilt_inductor2_high.lib` in `tests/test_inductor_model.tcl` |
| C6 | The sizing's first-cut coils, in half turns with the leads on opposite sides, have 4% less resistance than the drawn spirals: Lg 4.84 against 5.02 ohm and Ld 6.64 against 6.82 ohm at 5.4 GHz on the typical sheet. The sizing also keeps the high sheet at every corner | open, for the LNA schematic, which takes the drawn coils and the model libraries | `sizing/report.txt` and the coil table of `doc/primitives.md` |

## Cases of the second review

A second review of the architecture raised four cases. None of the parts they touch existed then, so each rule below is the requirement for the issue that builds that part. Cases 1 and 4 are now built for the coils. The last column says whether the case held and how it was checked. Nothing was extracted or simulated at circuit level for these cases, and the only simulation is the rppd deck of case 3.

| Case | Applies to | Rule for the part | Status | Check |
|---|---|---|---|---|
| 1. The coupling card takes its sign from LA to LB, while an extracted coil carries the deck's terminal order | own extraction and coupling cards (LNA layout and extraction) | Match each terminal net that the kit's deck reports for a coil to the drawn LA or LB pin by location, and write every coil instance in LA, LB order. Run one coil in both placements (as drawn and mirrored) through extraction and simulation, and the coupling sign seen in simulation must follow the drawing. | built for the coil cells: `models/extract.tcl` matches the deck's terminal nets to the nets labelled at the drawn LA and LB ports in either order and writes LA first. In the sample transformer the primary is drawn counter-clockwise and the secondary clockwise, the deck lists the secondary's LB first, and the coupling bench reads +0.029686 against the generator's +0.029650 (2026-12-23). The LNA's extraction must keep the rule | Held, by reading. The kit's KLayout LVS deck sorts an inductor's two ports by the position of their first vertex and does not use the pin names, and the architecture writes each instance from the deck's terminal nets with no step that maps them back to LA and LB. Not run, because no coil or extraction exists. |
| 2. Coupling between coils outside the transformer is not simulated | coupling cards and the mutual-inductance calculation (LNA layout and extraction) | Run the Neumann integral on every pair of placed coils, and write a signed coupling card for each pair whose two coils were both found. | not built yet | Held, by arithmetic and reading. With k = 0.02 between L3 (6 nH) and Lg (3 nH), M = 0.02 sqrt(6 x 3) nH = 0.085 nH, which is 42% of the 0.2 nH that eq. 31 asks. The architecture writes cards for transformers only. The value k = 0.02 is an assumption, since no placement exists to compute it from. |
| 3. The T^0.5/R reference cancels the resistor spread only where slow is paired with hot and fast with cold | bias reference and the `iout` bench (bias block) | The voltage across rppd must be nearly flat over temperature and follow process (for example through a VGS term that rises at ss). The `iout` figure must meet the 10% limit at typical, at ss with wcs and at ff with bcs, each at -40 C and at 85 C, in addition to the specification's corners. | not built yet | Held, by simulation and arithmetic. The deck `doc/cases/rppd_temperature.sp` shows a corner shift of about 10% from process and under 1% from temperature. The computed current moves by -11.2% and +8.2% at typical, by -19.1% at ss with wcs at -40 C and by +19.9% at ff with bcs at 85 C (tables below). |
| 4. S11 and stability at fast_cold are judged with coils that are too lossy | inductor model (spiral and transformer generators), S-parameter bench at fast_cold | Select the TopMetal2 sheet in the coil model from the temperature, with the high sheet at 85 C, the typical sheet at 27 C and the low sheet at -40 C, and keep tc1 on top. Keep the runs with the high sheet at every temperature as extra crossings. | built: `models/inductor2.lib` takes the sheet from the temperature, linear between the three corners, with tc1 = 3.53e-3 per kelvin (the kit models' `Rparasitic` TC1) on top, and `models/inductor2_high.lib` holds the high sheet for the crossings. ngspice reads 0.52, 1.00 and 1.59 times typical at -40, 27 and 85 C (`tests/test_inductor_model.tcl`, 2026-12-23); the S-parameter bench is not built | Held, by arithmetic. With the high sheet the coil resistance at -40 C is 1.01 times typical at 27 C. Under the rule it is 0.52 times (table below). |

### rppd over corner and temperature

The deck `doc/cases/rppd_temperature.sp` runs one rppd resistor (w = 0.5 um, l = 10 um, 0.1 V across it) from each resistor section of the kit at -40, 27 and 85 C. You run it with ngspice in a folder that holds a copy of the kit's `.spiceinit`, with PDK=ihp-sg13g2 and PDK_ROOT=/opt/pdk set. It prints the resistance relative to typ at 27 C (5218.1 ohm).

| Resistor section | -40 C | 27 C | 85 C |
|---|---|---|---|
| typ | 0.9924 | 1.0000 | 1.0094 |
| wcs | 1.0888 | 1.0973 | 1.1078 |
| bcs | 0.8960 | 0.9027 | 0.9110 |

The reference current below was computed from that table for a voltage proportional to T^0.5 (T in kelvin) over the resistor, relative to typical at 27 C. The voltage is taken as free of process spread, and the mirrors are ideal.

| Resistor section | -40 C | 27 C | 85 C |
|---|---|---|---|
| typ | 0.888 (-11.2%) | 1.000 | 1.082 (+8.2%) |
| wcs | 0.810 (-19.1%) | 0.911 (-8.9%) | 0.986 (-1.4%) |
| bcs | 0.984 (-1.6%) | 1.108 (+10.8%) | 1.199 (+19.9%) |

The specification's slow_hot and fast_cold corners land at -1.4% and -1.6%. Of the points that the rule of case 3 adds, typical at 85 C stays within the 10% limit and the other three exceed it.

### Coil resistance over temperature

The coil resistance factor 1.32 x (1 + tc1 x (T - 27)) was computed with tc1 = 3.53e-3 per kelvin and compared with the typical and the low sheet. The sheet ratios come from the TopMetal2 sheet resistance of 7.5, 11 and 14.5 mohm/sq (minimum, target, maximum) in *SG13G2 Process Specification*, section "Resistances, Line Width Deltas, Temperature Coefficients". All factors are relative to the typical sheet at 27 C.

| Sheet | -40 C | 27 C | 85 C |
|---|---|---|---|
| high (1.32) | 1.008 | 1.320 | 1.590 |
| typical (1.00) | 0.763 | 1.000 | 1.205 |
| low (0.68) | 0.521 | 0.682 | 0.821 |

Note that the same section of the process specification lists a TopMetal2 temperature coefficient of 3800 ppm/K, while 3.53e-3 per kelvin is the TC1 of the kit's parasitic metal resistor model (`Rparasitic`). With 3800 ppm/K the high-sheet factor is 0.984 at -40 C and 1.611 at 85 C. The coil model takes 3.53e-3 per kelvin, the kit models' value, so that the coils and the kit's parasitic resistors move alike.
