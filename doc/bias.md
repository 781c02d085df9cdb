# Bias block

The bias block feeds both stages of the LNA. A reference current is set by the gate-source voltage of an NMOS sense device across an rppd resistor, and a PMOS mirror array of identical units copies it into two output currents and into a replica that gives the cascode gate voltage vcas. The schematic is `blocks/bias/bias.sch`, drawn in xschem with the kit's symbols, and `make netlists` writes `blocks/bias/bias.spice` from it. The layout is drawn by `blocks/bias/layout.tcl` from the same netlist, and the block is signed off on its extracted netlist (SIGNOFF PASS).

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |
| `ibias1` | output | 50 uA sourced into stage 1's bias loop at vb1, which sits at about 0.68 V |
| `ibias2` | output | 120 uA sourced into stage 2's mirror diode, which sits at about 0.63 V |
| `vcas` | output | gate of the cascode M3, 0.86 to 1.06 V over the corners |
| `rref` | ground | low end of the reference resistor. Tie it to `vss`. A testbench reads the reference current through it |

The start-up node is internal and has no port.

## Circuit

The sense device (nmos, w 4 um, l 2 um) runs as a diode at 20 uA, close to its zero-temperature-coefficient point, where its VGS is about 0.46 V at typical and nearly flat over temperature. An amplifier (nmos input pair with a PMOS mirror load, tail biased from the sense diode) drives the gates of the PMOS array (node vp) so that the top of the resistor (rppd, w 1 um, l 88.5 um, 22.9 kohm at typical) sits at that VGS. The reference current is therefore VGS / R. VGS follows the threshold voltage, so it rises at ss and falls at ff by nearly as much as the rppd sheet moves (+10% at wcs and -10% at bcs), and the two track at the specification's corners, where transistors and resistors move together. The VGS of 0.46 V and the 22.9 kohm are from `tests/test_bias_proof.tcl` (2026-12-24).

A start-up branch pulls vp down while the sense diode carries no current. A long PMOS (w 1 um, l 20 um) holds the start-up node high, an NMOS on the sense diode's gate pulls it low once the reference runs, and a third NMOS from the start-up node to vp does the pull-down.

Every PMOS of the mirror is one unit (sg13_lv_pmos, w 32 um, l 2 um, one finger) at 10 uA, drawn in two rows of 13 units with a dummy at each end. The rows are stated in `blocks/bias/array.tcl`, which the layout reads.

| Role | Units | Drain | Current at typical |
|---|---|---|---|
| A, reference | 2 | resistor | 20 uA |
| B, sense | 2 | sense diode | 20 uA |
| C, `ibias1` | 5 | output | 50 uA |
| E, `ibias2` | 12 | output | 120 uA |
| F, vcas replica | 5 | replica | 50 uA |
| D, dummy | 4 | `vdd` | none |

The vcas replica is one finger of M3 (1.35 um, 0.13 um) as a diode over an rppd resistor (w 1 um, l 21 um). The resistor adds the headroom that M2 needs to the VGS of an M3 finger, so vcas follows Vgs3 over the corners. The units have a W/L of 16 because units of W/L 4 (w 8 um, l 4 um, two fingers) had a VSDsat of 0.26 V at slow_hot, and with them no stage 2 of up to 120 fingers kept vcas plus VSDsat 50 mV under the supply (`make sizes`, 2026-12-24, before the change).

## Layout

`blocks/bias/layout.tcl` draws the block in Magic with the mandrel package, and `make layouts` (or `make bias-layout` alone) writes `build/gds/bias.gds`. It takes every device size from `blocks/bias/bias.spice` and the mirror's unit order from `blocks/bias/array.tcl`. No kit cell is placed.

- The mirror is the cell `bias_mirror`, a `mandrel::centroid` array of the 30 PMOS units in the two rows above, in an NWell ring on vdd. A tap strip crosses the channel between the rows, its Metal1 joined to the ring at both ends, because the middle of a 32 um unit is otherwise farther from a tie than the kit's latch-up rule LU.a allows. Each of the mirror's nets (vp, r, s, ibias1, ibias2, vcas and vdd) has a Metal3 spine at the array's left edge.
- Left of the mirror stand the nmos devices in one column in a substrate ring on vss (MS, MT, MI1, MI2, MS2, MS1 and MV from the top), and below them the pmos devices ML1, ML2 and MS3 in an NWell ring on vdd. Each is a one-finger `mandrel::mos` device. Their straps run on Metal2 to vertical Metal3 lines between the columns and the mirror: lines of their own for t, m, st, y and vss, and the mirror's spines, stretched down, for the other nets.
- Left of the columns stand R1 (w 1 um, l 88.5 um) and R2 (w 1 um, l 21 um), drawn upright by `mandrel::resistor` in one substrate ring on vss. Their lower ends run on Metal2 under the columns, R1's to the r spine and R2's, 1.5 um higher, to the y line. R2's upper end is tied to the ring, and R1's upper end is the rref port.
- Each ring joins its supply line at its lower right corner.

The ports are on Metal3, with the schematic's names: vdd, vss and the three outputs on their lines (ibias1, ibias2 and vcas end 2 um below the mirror), and rref on a pad over R1's upper end. The block is 89.4 um by 92.2 um (8242 um²), and the extraction finds 798 fF of wiring capacitance (`signoff run signoff/bias.toml`, 2026-12-24).

The kit's DRC deck and LVS (42 devices and 6 ports matched, with sizes that agree within 1%) pass in that run. The own guard-ring check finds the block's four rings closed with no uncontacted stretch over 0.180 um, and the centroid check reads the mirror's 30 units in the stated order (`make bias-checks`, 2026-12-24).

### Layout faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds the layout with `make bias-layout` and runs `make bias-checks`. Each must fail there with the message in its `says`.

| Fault | Patch | Change | Caught by |
|---|---|---|---|
| `mirror_dummy_removed` | `bias_dummy_removed.patch` | the dummy at the left end of the mirror's first row is left out with its vias, its risers kept | the centroid check: `D has 3 units, stated 4` |
| `centroid_order_broken` | `bias_order_broken.patch` | the sense unit B and the ibias2 unit E at positions 4 and 5 of the first row exchange places, which keeps every device within the generator's centroid bound | the centroid check: `row 1 positions 4 and 5 exchanged` |
| `guard_ring_gap` | `bias_ring_gap.patch` | the right side of the nmos devices' ring is opened by one contact pitch, tap, contacts and Metal1 alike | the guard-ring check: `tap open by` |

All three were caught in the run above (faults 3 of 3).

## Loads in the LNA

The diodes that the outputs feed belong to the LNA and are sized in `blocks/lna/sizes.tcl` by the sizing (`doc/sizing.md`).

Stage 1 uses a loop, so that its mirror device sees the inverter's output voltage. MD1 (two of M1N's 6 um fingers) has its gate on vb1 and its drain on r1, and a PMOS replica of M1P's density (MPR, 9 fingers of 7.5 um by 0.5 um, as a diode, 13 before the LNA's closure) holds r1 at the inverter's output voltage. MPC, one finger of MPR, copies MPR's current into an NMOS mirror (MND, MNS), and MNS returns that copy to vb1, where `ibias1` enters. The loop settles where MD1 carries 9 times `ibias1`, and M1N (14 fingers), gated from vb1 through a 200 kohm rhigh feed, carries seven times MD1's current at the same VDS. A plain diode would sit at VDS = VGS while M1N sits at the inverter's output, which follows the supply, and the design review found such a ratio between 8.6 and 10.7 for a nominal 10. MPR and MPC are 0.5 um long because MPC's drain sits at MND's VGS and not at the inverter's output, and the longer devices lower the error from the drain-induced barrier lowering between the two.

Stage 2 has a diode of four of M2's fingers under a replica cascode of four of M3's fingers, with its gate on vcas, so that the diode's VDS follows M2's. `ibias2` is 4/100 of the stage-2 current.

## Benches

The benches are in `blocks/bias/bench/`. Each is a plain ngspice deck that takes `{vdd}`, and `signoff/bias.toml` runs them. The outputs are held at the voltages of their loads at typical (0.68 V and 0.63 V), taken from the stage bench.

| Bench | Figures | Row |
|---|---|---|
| `mirror` | `ratio_error_pct`, the signed error of the worse output against its nominal ratio to the reference current (2.5 and 6) | `mirror_ratio`, 3-sigma at most 3% over 40 samples |
| `iout` | `error_pct`, the largest deviation of either output from 50 or 120 uA | `output_current`, at most 10% at three corners and 1.08, 1.2 and 1.32 V; `output_current_nine`, the same at -40, 27 and 85 C at each corner |
| `dc` | `idd_ma`, the block's supply current | `supply_current`, at most 1.0 mA |
| `startup` | `settle_error_pct`, the reference current 20 us after a supply ramp from zero with no initial condition, against its operating point; `settle_us` | `startup`, at most 1%, for ramps of 1 us and 100 us at 1.08 and 1.32 V |
| `stages` | stage currents against 3 mA, VDS minus VDSsat of M1N, M1P, M2 and M3, vcas | `stage_current` (10%), `headroom` (at least 50 mV), both at nine points and three supplies; `stage1_spread`, `stage2_spread` (3-sigma over 40 samples, printed) |

`blocks/bias/bench/stages.sp` is written from the sizes file by `blocks/bias/bench/stages.tcl` (`make bias-netlist`), and signoff compares it with the one that `make netlists` builds. It holds the LNA's devices of both stages at DC, with the feeds and Rf in the kit's rhigh and rppd, in place of the ideal current sources and the fixed vcas of `sizing/design.sp`.

The rows `output_current_nine`, `supply_current`, `startup`, `stage_current` and `headroom` are the project's own, and they bind like the specification's two. `stage1_spread` and `stage2_spread` are stretch rows, printed and never gating.

## Figures

All figures are from runs of 2026-12-24 on the netlist that signoff extracts from the layout: `signoff run signoff/bias.toml` (SIGNOFF PASS) for the rows, and for the tables `signoff sim blocks/bias/crossings.toml iout stages dc --corner C --at vdd=1.08,1.2,1.32 --at temp=-40,27,85` with C each of the three corners (`blocks/bias/crossings.toml` includes `signoff/bias.toml` and adds the crossings below). `tclsh tests/test_bias_proof.tcl` gives the proof. The corner names stand for ss with wcs (slow_hot), tt with typical resistors and capacitors (typical) and ff with bcs (fast_cold), each at the temperature in the table.

| Row | Worst | Where |
|---|---|---|
| `mirror_ratio` | -2.12% (mean -1.10%, 3-sigma 1.02%), limit 3% | typical, 40 samples |
| `output_current` | 3.03%, limit 10% | fast_cold at 1.32 V |
| `output_current_nine` | 3.03%, limit 10% | ff at -40 C, 1.32 V |
| `supply_current` | 0.273 mA, limit 1.0 mA | fast_cold |
| `startup` | 0.00035%, limit 1% | slow_hot, 1 us ramp, 1.32 V |
| `stage_current` | 6.69%, limit 10% | ff at 85 C, 1.08 V |
| `headroom` | 84 mV (M2), limit 50 mV | ff at 85 C, 1.08 V |

The rows `stage_current`, `headroom` and the two spreads come from the run after the LNA's closure, which widened the pair to 14 and 21 fingers and set MPR to 9 units (`doc/lna.md`, Closure). The tables of stage currents below were taken with the first LNA sizing (10 and 15 fingers, MPR of 13 units) and were not run again.
| `stage1_spread` | 15.65% (mean +2.64%, 3-sigma 13.01%) | typical, 40 samples |
| `stage2_spread` | 14.13% (mean +2.70%, 3-sigma 11.43%) | typical, 40 samples |

signoff judges a 3-sigma row at the worse end of mean plus or minus three sigma. The mirror row's printed figure is the upper end, -0.08%. The table gives the end of larger magnitude. The mean of -1.1% comes from the reference branch, whose drain sits at about 0.46 V while the outputs sit at 0.63 and 0.68 V.

### Output currents

| Corner | Temp (C) | VDD (V) | ibias1 (uA) | ibias2 (uA) | Reference (uA) | Worst error (%) |
|---|---|---|---|---|---|---|
| typical | -40 | 1.08 | 50.22 | 121.05 | 20.40 | +0.87 |
| typical | -40 | 1.2 | 50.43 | 121.42 | 20.42 | +1.18 |
| typical | -40 | 1.32 | 50.57 | 121.68 | 20.43 | +1.40 |
| typical | 27 | 1.08 | 49.84 | 120.04 | 20.19 | -0.32 |
| typical | 27 | 1.2 | 50.03 | 120.39 | 20.21 | +0.32 |
| typical | 27 | 1.32 | 50.16 | 120.63 | 20.23 | +0.53 |
| typical | 85 | 1.08 | 49.42 | 118.97 | 19.99 | -1.17 |
| typical | 85 | 1.2 | 49.59 | 119.30 | 20.01 | -0.82 |
| typical | 85 | 1.32 | 49.71 | 119.53 | 20.03 | -0.57 |
| slow_hot | -40 | 1.08 | 49.86 | 120.17 | 20.20 | -0.28 |
| slow_hot | -40 | 1.2 | 50.05 | 120.50 | 20.22 | +0.41 |
| slow_hot | -40 | 1.32 | 50.18 | 120.73 | 20.24 | +0.61 |
| slow_hot | 27 | 1.08 | 49.49 | 119.19 | 20.01 | -1.02 |
| slow_hot | 27 | 1.2 | 49.66 | 119.50 | 20.03 | -0.68 |
| slow_hot | 27 | 1.32 | 49.78 | 119.72 | 20.05 | -0.44 |
| slow_hot | 85 | 1.08 | 49.08 | 118.16 | 19.82 | -1.84 |
| slow_hot | 85 | 1.2 | 49.24 | 118.44 | 19.84 | -1.53 |
| slow_hot | 85 | 1.32 | 49.35 | 118.66 | 19.86 | -1.30 |
| fast_cold | -40 | 1.08 | 51.01 | 122.94 | 20.76 | +2.45 |
| fast_cold | -40 | 1.2 | 51.23 | 123.35 | 20.78 | +2.80 |
| fast_cold | -40 | 1.32 | 51.39 | 123.64 | 20.79 | +3.03 |
| fast_cold | 27 | 1.08 | 50.65 | 121.98 | 20.55 | +1.65 |
| fast_cold | 27 | 1.2 | 50.86 | 122.38 | 20.58 | +1.99 |
| fast_cold | 27 | 1.32 | 50.99 | 122.65 | 20.59 | +2.21 |
| fast_cold | 85 | 1.08 | 50.27 | 121.03 | 20.37 | +0.86 |
| fast_cold | 85 | 1.2 | 50.46 | 121.39 | 20.39 | +1.16 |
| fast_cold | 85 | 1.32 | 50.59 | 121.65 | 20.40 | +1.37 |

### Stage currents and headroom

VDS minus VDSsat of each device in mV.

| Corner | Temp (C) | VDD (V) | Stage 1 (mA) | Stage 2 (mA) | M1N | M1P | M2 | M3 | vcas (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -40 | 1.08 | 3.051 | 3.060 | 178 | 454 | 104 | 609 | 0.968 |
| typical | -40 | 1.2 | 3.041 | 3.081 | 303 | 454 | 125 | 710 | 0.987 |
| typical | -40 | 1.32 | 3.027 | 3.098 | 427 | 454 | 134 | 823 | 0.992 |
| typical | 27 | 1.08 | 3.102 | 3.059 | 184 | 408 | 102 | 587 | 0.944 |
| typical | 27 | 1.2 | 3.086 | 3.079 | 309 | 407 | 121 | 691 | 0.960 |
| typical | 27 | 1.32 | 3.071 | 3.097 | 433 | 407 | 129 | 805 | 0.964 |
| typical | 85 | 1.08 | 3.126 | 3.053 | 191 | 361 | 96 | 564 | 0.924 |
| typical | 85 | 1.2 | 3.107 | 3.074 | 317 | 361 | 113 | 669 | 0.938 |
| typical | 85 | 1.32 | 3.090 | 3.092 | 442 | 360 | 121 | 783 | 0.941 |
| slow_hot | -40 | 1.08 | 3.012 | 3.014 | 120 | 523 | 95 | 631 | 1.001 |
| slow_hot | -40 | 1.2 | 3.010 | 3.036 | 244 | 523 | 146 | 703 | 1.053 |
| slow_hot | -40 | 1.32 | 3.000 | 3.053 | 368 | 523 | 159 | 812 | 1.063 |
| slow_hot | 27 | 1.08 | 3.056 | 3.012 | 122 | 480 | 96 | 608 | 0.984 |
| slow_hot | 27 | 1.2 | 3.049 | 3.032 | 247 | 479 | 143 | 683 | 1.032 |
| slow_hot | 27 | 1.32 | 3.038 | 3.049 | 371 | 479 | 155 | 793 | 1.040 |
| slow_hot | 85 | 1.08 | 3.079 | 3.005 | 127 | 435 | 92 | 583 | 0.969 |
| slow_hot | 85 | 1.2 | 3.067 | 3.024 | 252 | 435 | 136 | 662 | 1.012 |
| slow_hot | 85 | 1.32 | 3.053 | 3.041 | 376 | 435 | 148 | 772 | 1.020 |
| fast_cold | -40 | 1.08 | 3.110 | 3.131 | 238 | 392 | 97 | 612 | 0.906 |
| fast_cold | -40 | 1.2 | 3.094 | 3.151 | 362 | 392 | 107 | 724 | 0.912 |
| fast_cold | -40 | 1.32 | 3.078 | 3.167 | 486 | 391 | 113 | 840 | 0.916 |
| fast_cold | 27 | 1.08 | 3.165 | 3.132 | 246 | 343 | 92 | 592 | 0.879 |
| fast_cold | 27 | 1.2 | 3.145 | 3.152 | 371 | 342 | 101 | 705 | 0.884 |
| fast_cold | 27 | 1.32 | 3.128 | 3.169 | 496 | 342 | 108 | 821 | 0.887 |
| fast_cold | 85 | 1.08 | 3.191 | 3.130 | 256 | 294 | 84 | 570 | 0.857 |
| fast_cold | 85 | 1.2 | 3.169 | 3.151 | 381 | 294 | 93 | 684 | 0.861 |
| fast_cold | 85 | 1.32 | 3.151 | 3.169 | 506 | 293 | 100 | 799 | 0.864 |

With the first LNA sizing, over 40 mismatch samples at typical and 1.2 V the stage-1 current has a sigma of 3.79% and the stage-2 current 3.81%. Both are set mostly by the mirror devices of the LNA's own finger size: two 6 um by 0.13 um fingers against ten for stage 1 (fourteen since the closure, where the signoff run reads a 3-sigma of 13.01%), and four 1.35 um by 0.13 um fingers against a hundred for stage 2. A diode large enough to halve them would draw more than the bias budget of 1.0 mA. The block, both diodes and the stage-1 loop draw 0.92 to 0.95 mA in all.

At 1.08 V the vcas replica's PMOS source has less than its VSDsat (vcas is 1.00 V at ss and -40 C), so vcas sits lower than at 1.2 V. M2 still keeps at least 84 mV there. The sizing's bound holds vcas plus that VSDsat 50 mV under 1.2 V, and its report prints the margin at 1.08 V (-39 mV at slow_hot).

### Start-up

At every corner, for ramps of 1 us and 100 us to 1.08 and to 1.32 V, the reference current 20 us after the ramp lies within 0.0004% of its operating point (`signoff sim signoff/bias.toml startup --corner C --at vdd=1.08,1.32 --at ramp=1u,100u`). It first stays within 1% of that value 1.0 to 1.6 us after the start of a 1 us ramp, and 59 to 88 us after the start of a 100 us ramp. In the slow ramp the current follows the supply, so it enters the 1% band only near the end of the ramp.

### Proof

`tests/test_bias_proof.tcl` runs the mirror bench over seeds 1 to 40 at typical with the kit's mismatch sections and compares the spread of each output with a hand estimate from the kit's Pelgrom coefficients for the unit area (A_VT 2.2 mV um, A_beta 0.33% um, and the width and length offsets). A unit sits at gm/Id 12.7 /V, which gives a unit sigma of 0.365%, and the ratio of N output units to the two reference units has sigma 0.365% sqrt(1/N + 1/2). The test also computes the reference current by hand, as V_R / R with the sense diode's VGS and R from the kit's rppd sheet of 260 ohm/sq, its width offset and head resistance, and compares it with the bench within 10%.

| Figure | Bench | Hand | Bench over hand |
|---|---|---|---|
| sigma of `ibias1` against the reference | 0.325% | 0.306% | 1.063 |
| sigma of `ibias2` against the reference | 0.216% | 0.279% | 0.776 |
| reference current | 20.211 uA | 20.171 uA | 1.002 |

Sigma read as 3-sigma, the output group alone without the reference's units, and the ratio read in the wrong sense all fall outside the allowed factor of 1.5. For the resistor, w and l swapped and the rhigh sheet in place of rppd's fall outside 10%. `tests/test_bias_benches.tcl` runs each bench on stub cells of ideal sources, to hold the benches' arithmetic: the worse output or stage and the least headroom picked in both orders, values just past and just inside each limit, and a missing cell or a cut control section, which must void the run. `tests/test_bias_study.tcl` runs the study script below on stub decks. The layout draws every device of the netlist with the library's generators, so `make layouts` fails on a size that they refuse.

## Post-layout against schematic

signoff's extraction adds the wiring capacitance (798 fF) and no wire resistance, so at DC the extracted netlist differs from the schematic only in the names and order of its devices. The runs are `signoff sim signoff/bias.toml mirror iout --corner C --samples 40 --at vdd=1.2`, with and without `--schematic`, at 1.2 V on 2026-12-24.

| Corner | View | iout error | ibias1 (uA) | ibias2 (uA) | Reference (uA) | Mirror mean | Mirror sigma | Mirror ends, mean -/+ 3 sigma |
|---|---|---|---|---|---|---|---|---|
| typical | extracted | +0.321% | 50.029 | 120.39 | 20.212 | -1.10% | 0.338% | -2.12% / -0.08% |
| typical | schematic | +0.321% | 50.028 | 120.39 | 20.211 | -1.00% | 0.295% | -1.88% / -0.12% |
| slow_hot | extracted | -1.526% | 49.237 | 118.44 | 19.838 | -0.82% | 0.303% | -1.73% / +0.09% |
| slow_hot | schematic | -1.547% | 49.227 | 118.42 | 19.834 | -0.73% | 0.264% | -1.53% / +0.06% |
| fast_cold | extracted | +2.795% | 51.234 | 123.35 | 20.777 | -1.49% | 0.390% | -2.66% / -0.32% |
| fast_cold | schematic | +2.794% | 51.234 | 123.35 | 20.777 | -1.37% | 0.340% | -2.39% / -0.35% |

The output currents agree within 0.03 points of error. The mirror's sigma reads 13% to 15% higher on the extracted netlist, more than 2%, and its mean 0.1 points lower. The reason is the draw, not the layout. Without mismatch the two views give the same currents, but sample by sample they differ (the reference current spreads with a sigma of 0.140 uA extracted and 0.125 uA on the schematic at typical), so the same seed gives the devices other draws in the two netlists, whose devices signoff renumbers. A sigma from 40 samples has a standard error of about 11% (one over the square root of 2 times 39). Three more sets of 40 seeds at typical (`--seed 1001`, `2001` and `3001`) give sigmas of 0.295%, 0.292% and 0.295% extracted against 0.282%, 0.279% and 0.313% on the schematic, and means of -1.07%, -1.00% and -1.08% against -1.07%, -1.06% and -1.02%; over the four sets the extracted sigma is 0.305% and the schematic's 0.292%, 4% apart.

## Crossings

The specification's corners pair ss with worst-case and ff with best-case resistors and capacitors. `blocks/bias/crossings.toml` adds the corners that pair the transistors with the other passive corners, and the table gives each at -40, 27 and 85 C and at 1.08, 1.2 and 1.32 V, run once outside CI on the extracted netlist (`signoff sim blocks/bias/crossings.toml iout stages dc --corner C --at vdd=1.08,1.2,1.32 --at temp=-40,27,85`, 2026-12-24). The last column is the current of the block, both stage diodes, the stage-1 loop and both LNA stages from the `stages` bench, at the point where it is highest.

| Crossing | iout worst | Where | iout at 85 C, 1.08 V | Stage current worst | Least headroom | Most current of block and stages |
|---|---|---|---|---|---|---|
| ss with bcs | +31.99% | 85 C, 1.32 V | +31.53% | +38.96% (85 C, 1.08 V) | 55 mV (85 C, 1.08 V) | 9.41 mA (85 C, 1.2 V) |
| ff with wcs | -25.94% | 85 C, 1.08 V | -25.94% | -23.73% (85 C, 1.32 V) | 74 mV (85 C, 1.08 V) | 5.51 mA (-40 C, 1.2 V) |
| tt with bcs | +16.43% | 85 C, 1.32 V | +15.91% | +22.83% (85 C, 1.08 V) | 89 mV (85 C, 1.08 V) | 8.34 mA (85 C, 1.08 V) |
| tt with wcs | -14.10% | 85 C, 1.08 V | -14.10% | -11.32% (85 C, 1.08 V) | 96 mV (85 C, 1.08 V) | 6.23 mA (-40 C, 1.32 V) |
| ss with typical passives | +13.49% | -40 C, 1.32 V | +12.90% | +18.44% (85 C, 1.08 V) | 78 mV (85 C, 1.08 V) | 8.06 mA (85 C, 1.32 V) |
| ff with typical passives | -14.41% | 85 C, 1.08 V | -14.41% | -11.26% (85 C, 1.32 V) | 79 mV (85 C, 1.08 V) | 6.25 mA (-40 C, 1.2 V) |

The crossings within the specification's passive pairing meet the rows, from the Output currents table above: ss with wcs at -40 C and 1.08 V reads -0.28%, ff with bcs at 85 C and 1.08 V +0.86%. The six points of second-review case 3 (typical at -40 and 85 C, slow_hot at -40 and 27 C, fast_cold at 27 and 85 C) read at most 2.21% over the three supplies, and CI judges them in `output_current_nine`.

The six crossings miss the 10% of the output-current rows, and stay in `signoff/pending` with these figures. The design review expected them (V5, X1): the reference sets VGS over rppd, and VGS follows the transistors' corner while rppd follows the passives' corner, so the two cancel where the corners pair them and add where they cross. At ss with bcs the whole amplifier draws more than its 8 mA row.

### Crossing script

`tclsh blocks/bias/study/crossings.tcl` runs the `iout` and `stages` benches with ngspice at the ten crossings below, one run folder for each, and prints one line a point, then the worst output-current error, the highest amplifier current and the count of points over 10% or 8 mA. `-netlist` takes another netlist of the block (an extracted one, or an attempt of the study below), `-points corners` runs the specification's corners at -40, 27 and 85 C and three supplies in place of the crossings, `-options` adds an ngspice `.option` line, and `-out` writes the report. It stops with a message when a run fails, a figure is missing or is not a number, or a deck stops early. `tests/test_bias_crossings.tcl` holds it on stub decks in CI. The amplifier current is the sum of stage 1, stage 2 and the `stages` bench's `bias_ma`, which is the block with both stage diodes and the stage-1 loop.

On the block's schematic the script gives the table below (run of 2026-12-24, `blocks/bias/study/runs/vgs_r-crossings.txt`).

| Transistors | Passives | Temp (C) | VDD (V) | Output error | Stage 1 (mA) | Stage 2 (mA) | Block and loop (mA) | Amplifier (mA) |
|---|---|---|---|---|---|---|---|---|
| ss | bcs | 85 | 1.08 | +31.53% | 4.225 | 3.995 | 0.986 | 9.206 |
| ss | bcs | -40 | 1.32 | +29.80% | 3.894 | 3.927 | 0.958 | 8.779 |
| ss | bcs | 27 | 1.2 | +30.60% | 4.051 | 3.960 | 0.975 | 8.986 |
| ff | wcs | 85 | 1.08 | -25.93% | 2.316 | 2.320 | 0.557 | 5.194 |
| ff | wcs | -40 | 1.32 | -20.90% | 2.322 | 2.448 | 0.579 | 5.350 |
| ff | wcs | 27 | 1.2 | -23.28% | 2.333 | 2.390 | 0.570 | 5.293 |
| tt | bcs | 27 | 1.2 | +16.03% | 3.592 | 3.552 | 0.867 | 8.011 |
| tt | wcs | 27 | 1.2 | -12.19% | 2.686 | 2.709 | 0.655 | 6.049 |
| ss | typical | -40 | 1.08 | +13.00% | 3.424 | 3.396 | 0.829 | 7.649 |
| ff | typical | 85 | 1.08 | -14.41% | 2.699 | 2.673 | 0.645 | 6.018 |

Every crossing misses the output-current rows, and the amplifier passes 8 mA at the three crossings of ss with bcs and at tt with bcs. At the three points that both tables give (ss with bcs, ff with wcs and ff with typical passives, each at 85 C and 1.08 V) the schematic and the extracted netlist agree within 0.01 points of error.

## Reference study

Three circuits were compared at the nine process and temperature points and three supplies by `tclsh blocks/bias/study/study.tcl` (run of 2026-12-24, `blocks/bias/study/report.txt`). Each attempt is measured against its own value at typical, 27 C and 1.2 V, because its resistor can be trimmed to any nominal.

| Attempt | Circuit | Worst at the three corners | Worst at the nine points |
|---|---|---|---|
| 1 | VGS/R, self-biased: the sense device (w 2 um, l 2 um) near its zero-temperature-coefficient point, a follower and a PMOS mirror | -25.4% (ss, 85 C, 1.08 V) | -25.4% |
| 2 | VGS/R held by an amplifier: this block | +2.7% (ff, -40 C, 1.32 V) | +2.7% |
| 3 | PTAT plus CTAT over rppd: a beta multiplier (K = 8) and a weak-inversion VGS across rppd, summed | -9.0% (ss, 85 C, 1.08 V) | -9.0% |

Attempt 1 tracks the process as well as attempt 2 at 1.32 V, within 4%, but it stacks the sense device's VGS, the follower's VGS with body effect and the mirror's VSDsat, which does not fit under 1.08 V. At 1.2 V it still reads -8.5% at ss. Attempt 3 holds temperature, but its PTAT part follows 1/R and not the process, and its beta multiplier has no cascode, so it moves by up to 7% over the supply. Attempt 2 was kept, with the most margin at the three corners and at all nine points.

### Tracking at the crossings

A reference of the form V/R on rppd cannot hold every crossing within 10% untrimmed, because rppd's sheet alone moves the current by +11.1% at bcs and -9.1% at wcs. If the voltage follows the transistors by a share a of the sheet's 10%, the corners read about (1 - a) times 10% and the crossings about (1 + a) times 11%. The block's VGS/R has a of about 1.3. The study below tries three references with less tracking against the block's own. Each is a netlist of the block with the same mirror, outputs and replica, and a reference current made of two parts: VGS/R as today, and a Banba bandgap core whose current an NMOS sink draws from the reference node r. The sink's source is the rref port, so the testbenches still read the whole reference current there. The core uses two of the kit's pnpMPA devices (emitters of 2 and 16 um², both bases and collectors on vss), its own PMOS mirror of three 32 um by 2 um devices at 14 uA, an amplifier whose inputs sit at taps of the CTAT legs (0.55 of the emitter voltage, so that the nmos pair fits at 1.08 V), and a start-up. The leg on the PTAT side is 5% lower than the other, so that the loop leaves the state in which both PNPs are off. `tclsh blocks/bias/study/blend.tcl` writes the netlists (`bandgap.spice`, `blend35.spice`, `blend75.spice`) from the share of VGS/R at typical and a current scale that centres the corners. Every figure is from `crossings.tcl` on the schematic-level netlist, with `-points corners` and with the crossings (runs of 2026-12-24, reports in `blocks/bias/study/runs/`). The new attempts run with `-options noopiter`, because without it ngspice's first Newton pass stalls in the bandgap core at some points.

| Netlist | Reference | Worst output error, three corners | Nine points | Worst stage current | Crossings | Block and loop (mA) | Amplifier at ss, bcs, 85 C, 1.08 V | At ff, wcs, -40 C, 1.32 V |
|---|---|---|---|---|---|---|---|---|
| `bias.spice` | VGS/R, this block | +3.03% (ff, 1.32 V) | +3.03% | +6.67% (ff, 85 C) | +31.53% (ss with bcs) | 0.735 to 0.761 | 9.206 mA | 5.350 mA |
| `bandgap.spice` | bandgap current, VGS/R share 0.05 | +14.19% (ff, 1.08 V) | +14.19% | +20.97% (ff, 85 C) | +12.97% (ss with bcs) | 0.723 to 0.916 | 7.913 mA | 6.247 mA |
| `blend35.spice` | blend, VGS/R share 0.35 | -9.04% (ss, 1.08 V) | -10.06% (ss, -40 C) | +16.00% (ff, 85 C) | +15.28% (ss with bcs) | 0.708 to 0.883 | 8.097 mA | 5.790 mA |
| `blend75.spice` | blend, VGS/R share 0.75 | -7.02% (ss, 1.08 V) | -8.31% (ss, -40 C, 1.08 V) | -9.43% (ss, -40 C, 1.32 V) | +22.45% (ss with bcs) | 0.723 to 0.837 | 8.610 mA | 5.348 mA |

The bandgap is the least worst at the crossings, but it misses both output-current rows at the corners, as the analysis gives for a voltage that does not follow the transistors. The share of 0.35 was chosen for 1% of margin on the output current, and it keeps the three corners (9.04%) but misses the nine points by 0.06 and the stage-current row by 6 points. The stage-current row is the tighter one: the stage currents run -1% to +6% off the output current's error at fast_cold (stage 1 at 85 C and 1.08 V is the highest), so the output current must stay within about 3.5% at ff with bcs. The share of 0.75 is the only one that holds every row at the nine points and three supplies, with 1.69 points of margin on the output current and 0.57 on the stage current. It brings the worst crossing from +31.53% to +22.45% and the amplifier at ss with bcs from 9.206 to 8.610 mA, which is still over the 8 mA row.

The blend of 0.75 is kept as the next reference of the block. `blocks/bias/study/blend75.toml` names its netlist as the block's schematic, and `signoff sim` of the other benches on it gives the table below (runs of 2026-12-24). Its operating point needs ngspice's `noopiter`, which the configuration sets.

| Bench | Figure | Row |
|---|---|---|
| `mirror`, 40 samples at typical | -1.92% to -0.11% (mean minus and plus 3 sigma) | `mirror_ratio`, at most 3% |
| `dc`, 40 samples at typical | 0.300 to 0.317 mA | `supply_current`, at most 1.0 mA |
| `startup`, 1 us and 100 us ramps to 1.08 and 1.32 V at the three corners | 0.0117% at most (fast_cold, 1.08 V) | `startup`, at most 1% |

It is not drawn yet: the xschem schematic and the layout (which needs a pnpMPA generator) are still to be made, and the operating point must also converge on the extracted netlist. Until then the block stays on VGS/R.

## Not yet covered

The ten crossings miss the output-current rows and stay in `signoff/pending` with their figures. The study's blend of 0.75 narrows them but is not in the schematic or the layout. The block's symbol, LEF abstract, Verilog-A model and datasheet are not written.
