# Bias block

The bias block feeds both stages of the LNA. Its reference current has two parts: the gate-source voltage of an NMOS sense device across an rppd resistor (VGS/R), and a copy of the current of a Banba bandgap core built on two of the kit's pnpMPA devices. A PMOS mirror array of identical units copies the sum into two output currents and into a replica that gives the cascode gate voltage vcas. The schematic is `blocks/bias/bias.sch`, drawn in xschem with the kit's symbols, and `make netlists` writes `blocks/bias/bias.spice` from it. The layout is drawn by `blocks/bias/layout.tcl` from the same netlist, and the block is signed off on its extracted netlist (SIGNOFF PASS).

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | ground | |
| `ibias1` | output | 50 uA sourced into stage 1's bias loop at vb1, which sits at about 0.68 V |
| `ibias2` | output | 120 uA sourced into stage 2's mirror diode, which sits at about 0.63 V |
| `vcas` | output | gate of the cascode M3, 0.86 to 1.06 V over the corners |
| `rref` | ground | low end of the reference resistor and source of the core's sink. Tie it to `vss`. A testbench reads the whole reference current through it |

The start-up nodes are internal and have no port.

## Circuit

The sense device (nmos, w 4 um, l 2 um) runs as a diode at 20 uA, close to its zero-temperature-coefficient point, where its VGS is about 0.46 V at typical and nearly flat over temperature. An amplifier (nmos input pair with a PMOS mirror load, tail biased from the sense diode) drives the gates of the PMOS array (node vp) so that the top of the reference string r sits at that VGS. The string is R1A and R1B in series (rppd, w 1 um, l 59.15 um each, 30.7 kohm at typical), so that VGS/R gives 14.9 uA at typical. VGS follows the threshold voltage, so this part moves with the transistors' corner as well as with the rppd sheet (+10% at wcs and -10% at bcs). At the specification's corners, which pair ss with wcs and ff with bcs, the two nearly cancel.

The rest of the reference comes from the Banba core, whose current follows the rppd sheet but hardly the transistors, so that the block's current moves less where the transistors and the resistors cross. Three PMOS devices of the mirror's unit size on their own gate node vpb feed the two emitters (a and b) and the output o. Q1 (emitter 2 um²) hangs on a, Q2 (16 um²) on b through RB, the PTAT resistor (34.29 um, 8.9 kohm), and each emitter has a CTAT leg of four strips to vss (RA1 to RA4 from a, 92.2 kohm; RC1 to RC4 from b, 87.6 kohm). The core's amplifier (MJ1 and MJ2, 20 um by 1 um, with the PMOS load MK1 and MK2 and a tail MTB from the sense diode) holds the taps ta and tc at 0.55 of the emitter voltages equal, so that the nmos pair fits under 1.08 V. The b leg is 5% lower than the a leg, so that the loop leaves the state in which both PNPs are off. The branch current is about 15.3 uA at typical. MND (8 um by 2 um) takes the copy from o as a diode, and MNK (2.87 um by 2 um) draws 4.6 uA of it from r into rref, so the testbenches still read the whole reference current at rref. MNK carries about 18% less than its width ratio to MND gives, because the narrow device's threshold is 21 mV higher (0.225 V against 0.204 V). The share of VGS/R in the total, 0.75 at typical, and the scale of the core's part come from the study below (Tracking at the crossings). The figures of this paragraph are from `tests/test_bias_proof.tcl` and its operating point at typical (2026-12-24).

Two start-up branches pull the PMOS gates down while their loops carry no current. In the first, a long PMOS (w 1 um, l 20 um) holds the start-up node st high, an NMOS on the sense diode's gate pulls it low once the reference runs, and a third NMOS from st to vp does the pull-down. The core's branch is the same (MSB3, MSB2 on the emitter a, and MSB1 on vpb).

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

`blocks/bias/layout.tcl` draws the block in Magic with the mandrel package, and `make layouts` (or `make bias-layout` alone) writes `build/gds/bias.gds`. It takes every device, size and net from `blocks/bias/bias.spice` and the mirror's unit order from `blocks/bias/array.tcl`. No kit cell is placed.

- The mirror is the cell `bias_mirror`, a `mandrel::centroid` array of the 30 PMOS units in the two rows above, in an NWell ring on vdd. A tap strip crosses the channel between the rows, its Metal1 joined to the ring at both ends, because the middle of a 32 um unit is otherwise farther from a tie than the kit's latch-up rule LU.a allows. Each of the mirror's nets (vp, r, s, ibias1, ibias2, vcas and vdd) has a Metal3 spine at the array's left edge.
- Left of the mirror stand the other transistors in two columns, each a one-finger `mandrel::mos` device, in the netlist's order: the 14 nmos devices in a substrate ring on vss next to the Metal3 bus lines, and the 9 pmos devices (the amplifier's load, the start-up pull-ups, MK1, MK2 and the core's MPA, MPB and MPO) in an NWell ring on vdd further left, with bus lines of their own that Metal4 ties join to the main ones. Their straps run on Metal2 to the bus lines. The mirror's spines, stretched down, serve as the lines of its nets.
- Left of the columns stand the rppd strips as one array of upright strips from `mandrel::resistor`, in one substrate ring on vss, their lower ends level. A string (R1A and R1B, R2, RB, RA1 to RA4, RC1 to RC4) stands side by side with its joints alternately at the top and the bottom. The two CTAT legs mirror each other about their middle, so that RAk and RCk stand at equal distance from it. The strips' ends run on Metal1 and Metal2 tracks under the array to the bus lines.
- Q1 and Q2 are drawn by `mandrel::pnp` below the mirror, right of its spines, each in its own base and collector rings. The kit's nBuLay under each PNP is cut into strips, and NBL.c keeps it clear of the nBuLay that the mirror's wide NWell gets. Each terminal rises to a Metal4 track of its own.
- Each ring joins its supply line at its lower right corner.

The ports are on Metal3, with the schematic's names: vdd, vss and the three outputs on their lines (ibias1, ibias2 and vcas end below the mirror), and rref on a pad over R1B's upper end. The block is 128.1 um by 148.3 um (19003 um²), and the extraction finds 1427 fF of wiring capacitance (`signoff run signoff/bias.toml`, 2026-12-24). Every NMOS lies within 1.9 um of a substrate tie. The farthest point of a PMOS from an NWell tie is 19.77 um, inside the mirror cell, against the 20 um of LU.b, so a longer mirror unit needs another tap strip.

The kit's DRC deck and LVS (67 devices and 6 ports matched) pass in that run. The own guard-ring check finds the block's eight rings closed, and the centroid check reads the mirror's 30 units in the stated order (`make bias-checks`, 2026-12-24).

### Layout faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds the layout with `make bias-layout` and runs `make bias-checks`. Each must fail there with the message in its `says`.

| Fault | Patch | Change | Caught by |
|---|---|---|---|
| `mirror_dummy_removed` | `bias_dummy_removed.patch` | the dummy at the left end of the mirror's first row is left out with its vias, its risers kept | the centroid check: `D has 3 units, stated 4` |
| `centroid_order_broken` | `bias_order_broken.patch` | the sense unit B and the ibias2 unit E at positions 4 and 5 of the first row exchange places, which keeps every device within the generator's centroid bound | the centroid check: `row 1 positions 4 and 5 exchanged` |
| `guard_ring_gap` | `bias_ring_gap.patch` | the right side of the nmos column's ring is opened by one contact pitch, tap, contacts and Metal1 alike | the guard-ring check: `tap open by` |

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

`blocks/bias/bench/stages.sp` is written from the sizes file by `blocks/bias/bench/stages.tcl` (`make bias-netlist`), and signoff compares it with the one that `make netlists` builds. It holds the LNA's devices of both stages at DC, with the feeds and Rf in the kit's rhigh and rppd, in place of the ideal current sources and the fixed vcas of `sizing/design.sp`. It leaves out L2, L3 and R3, so M2's headroom and the stage-2 current read higher than in the LNA (114 mV at typical against 106 mV from the LNA's dc bench).

The rows `output_current_nine`, `supply_current`, `startup`, `stage_current` and `headroom` are the project's own, and they bind like the specification's two. `stage1_spread` and `stage2_spread` are stretch rows, printed and never gating.

## Figures

All figures are from runs of 2026-12-24 on the netlist that signoff extracts from the layout: `signoff run signoff/bias.toml` (SIGNOFF PASS) for the rows, and for the tables `signoff sim blocks/bias/crossings.toml iout stages dc --samples 0 --at vdd=1.08,1.2,1.32 --at temp=-40,27,85`, which runs every corner of `blocks/bias/crossings.toml` (it includes `signoff/bias.toml` and adds the crossings below). `tclsh tests/test_bias_proof.tcl` gives the proof. The corner names stand for ss with wcs (slow_hot), tt with typical resistors and capacitors (typical) and ff with bcs (fast_cold), each at the temperature in the table.

| Row | Worst | Where |
|---|---|---|
| `mirror_ratio` | -1.88% (mean -1.05%, 3-sigma 0.83%), limit 3% | typical, 40 samples |
| `output_current` | -7.02%, limit 10% | slow_hot at 1.08 V |
| `output_current_nine` | -8.31%, limit 10% | ss at -40 C, 1.08 V |
| `supply_current` | 0.325 mA, limit 1.0 mA | fast_cold |
| `startup` | 0.0013%, limit 1% | typical, 1 us ramp, 1.32 V |
| `stage_current` | -9.44%, limit 10% | ss at -40 C, 1.32 V |
| `headroom` | 88 mV (M2), limit 50 mV | ff at 85 C, 1.08 V |
| `stage1_spread` | -14.00% (3-sigma 12.40% about a mean of -1.60%) | typical, 40 samples |
| `stage2_spread` | -17.23% (3-sigma 15.34% about a mean of -1.89%) | typical, 40 samples |

signoff judges a 3-sigma row at the worse end of mean plus or minus three sigma and prints the end nearer the limit's side (-0.22% for the mirror, 10.80% and 13.45% for the spreads). The table gives the end of larger magnitude. The mirror's mean of -1.05% comes from the reference branch, whose drain sits at about 0.46 V while the outputs sit at 0.63 and 0.68 V.

The output current is centred on the corners and not on typical, which reads -3.39% at 27 C and 1.2 V. The rows bind at ss: `output_current_nine` leaves 1.69 points and `stage_current` 0.56 points of margin.

The operating point of the Banba core is hard for ngspice. Newton's first pass from zero stalls in it, and at some mismatch samples gmin and source stepping fail as well. `signoff/bias.toml` therefore sets `noopiter itl1=1000`, with which one of the 40 mirror samples (seed 7) still takes ngspice's transient fallback, and signoff notes that. The fallback's result lies within 0.01 points of the one that Newton finds for the same seed with other options (-1.015% against -1.022%), and the sample's state is the working one (both start-up nodes below 12 mV, the core's taps 4 mV apart).

### Output currents

| Corner | Temp (C) | VDD (V) | ibias1 (uA) | ibias2 (uA) | Reference (uA) | Worst error (%) |
|---|---|---|---|---|---|---|
| typical | -40 | 1.08 | 47.72 | 115.02 | 19.39 | -4.56 |
| typical | -40 | 1.2 | 47.76 | 114.98 | 19.34 | -4.49 |
| typical | -40 | 1.32 | 47.83 | 115.08 | 19.33 | -4.34 |
| typical | 27 | 1.08 | 48.19 | 116.08 | 19.53 | -3.61 |
| typical | 27 | 1.2 | 48.30 | 116.24 | 19.52 | -3.39 |
| typical | 27 | 1.32 | 48.40 | 116.40 | 19.52 | -3.20 |
| typical | 85 | 1.08 | 48.54 | 116.86 | 19.64 | -2.92 |
| typical | 85 | 1.2 | 48.67 | 117.08 | 19.64 | -2.66 |
| typical | 85 | 1.32 | 48.77 | 117.26 | 19.65 | -2.46 |
| slow_hot | -40 | 1.08 | 45.84 | 110.49 | 18.59 | -8.31 |
| slow_hot | -40 | 1.2 | 45.90 | 110.50 | 18.55 | -8.21 |
| slow_hot | -40 | 1.32 | 45.97 | 110.61 | 18.55 | -8.06 |
| slow_hot | 27 | 1.08 | 46.25 | 111.38 | 18.71 | -7.51 |
| slow_hot | 27 | 1.2 | 46.36 | 111.56 | 18.71 | -7.28 |
| slow_hot | 27 | 1.32 | 46.45 | 111.72 | 18.71 | -7.09 |
| slow_hot | 85 | 1.08 | 46.49 | 111.92 | 18.78 | -7.02 |
| slow_hot | 85 | 1.2 | 46.62 | 112.15 | 18.79 | -6.76 |
| slow_hot | 85 | 1.32 | 46.72 | 112.34 | 18.80 | -6.56 |
| fast_cold | -40 | 1.08 | 50.32 | 121.28 | 20.48 | +1.06 |
| fast_cold | -40 | 1.2 | 50.32 | 121.16 | 20.41 | +0.97 |
| fast_cold | -40 | 1.32 | 50.39 | 121.25 | 20.39 | +1.04 |
| fast_cold | 27 | 1.08 | 50.91 | 122.63 | 20.66 | +2.19 |
| fast_cold | 27 | 1.2 | 51.02 | 122.77 | 20.64 | +2.30 |
| fast_cold | 27 | 1.32 | 51.11 | 122.92 | 20.64 | +2.43 |
| fast_cold | 85 | 1.08 | 51.45 | 123.86 | 20.84 | +3.22 |
| fast_cold | 85 | 1.2 | 51.58 | 124.08 | 20.84 | +3.40 |
| fast_cold | 85 | 1.32 | 51.68 | 124.27 | 20.84 | +3.55 |

### Stage currents and headroom

VDS minus VDSsat of each device in mV.

| Corner | Temp (C) | VDD (V) | Stage 1 (mA) | Stage 2 (mA) | M1N | M1P | M2 | M3 | vcas (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -40 | 1.08 | 2.892 | 2.910 | 248 | 439 | 100 | 619 | 0.955 |
| typical | -40 | 1.2 | 2.860 | 2.921 | 374 | 439 | 115 | 726 | 0.967 |
| typical | -40 | 1.32 | 2.837 | 2.933 | 498 | 438 | 122 | 841 | 0.971 |
| typical | 27 | 1.08 | 3.001 | 2.960 | 255 | 391 | 99 | 594 | 0.935 |
| typical | 27 | 1.2 | 2.970 | 2.975 | 380 | 390 | 114 | 701 | 0.947 |
| typical | 27 | 1.32 | 2.946 | 2.990 | 504 | 390 | 122 | 816 | 0.950 |
| typical | 85 | 1.08 | 3.080 | 3.000 | 262 | 343 | 94 | 568 | 0.919 |
| typical | 85 | 1.2 | 3.047 | 3.018 | 388 | 342 | 109 | 675 | 0.930 |
| typical | 85 | 1.32 | 3.022 | 3.035 | 513 | 342 | 117 | 789 | 0.933 |
| slow_hot | -40 | 1.08 | 2.761 | 2.775 | 195 | 507 | 97 | 638 | 0.990 |
| slow_hot | -40 | 1.2 | 2.736 | 2.788 | 320 | 506 | 131 | 727 | 1.022 |
| slow_hot | -40 | 1.32 | 2.717 | 2.801 | 444 | 506 | 140 | 840 | 1.029 |
| slow_hot | 27 | 1.08 | 2.855 | 2.817 | 199 | 461 | 96 | 614 | 0.974 |
| slow_hot | 27 | 1.2 | 2.830 | 2.834 | 324 | 461 | 130 | 703 | 1.006 |
| slow_hot | 27 | 1.32 | 2.810 | 2.849 | 448 | 460 | 139 | 816 | 1.012 |
| slow_hot | 85 | 1.08 | 2.922 | 2.849 | 205 | 415 | 92 | 589 | 0.960 |
| slow_hot | 85 | 1.2 | 2.895 | 2.867 | 330 | 415 | 126 | 678 | 0.992 |
| slow_hot | 85 | 1.32 | 2.874 | 2.883 | 455 | 414 | 135 | 790 | 0.998 |
| fast_cold | -40 | 1.08 | 3.063 | 3.090 | 301 | 378 | 94 | 616 | 0.901 |
| fast_cold | -40 | 1.2 | 3.024 | 3.096 | 426 | 377 | 103 | 729 | 0.906 |
| fast_cold | -40 | 1.32 | 2.997 | 3.107 | 551 | 377 | 109 | 845 | 0.909 |
| fast_cold | 27 | 1.08 | 3.185 | 3.147 | 309 | 327 | 93 | 591 | 0.881 |
| fast_cold | 27 | 1.2 | 3.149 | 3.161 | 434 | 327 | 102 | 704 | 0.885 |
| fast_cold | 27 | 1.32 | 3.122 | 3.175 | 559 | 326 | 108 | 820 | 0.888 |
| fast_cold | 85 | 1.08 | 3.280 | 3.201 | 318 | 278 | 88 | 564 | 0.865 |
| fast_cold | 85 | 1.2 | 3.243 | 3.219 | 444 | 277 | 98 | 677 | 0.870 |
| fast_cold | 85 | 1.32 | 3.215 | 3.235 | 568 | 277 | 104 | 793 | 0.872 |

Over 40 mismatch samples at typical, 27 C and 1.2 V the stage-1 current has a sigma of 4.13% and the stage-2 current 5.11% (`signoff sim blocks/bias/crossings.toml iout stages dc --corner typical --at vdd=1.08,1.2,1.32 --at temp=-40,27,85`). The LNA's own mirror devices set most of it: two 6 um by 0.13 um fingers of MD1 against fourteen of M1N for stage 1, and four 1.35 um by 0.13 um fingers against a hundred for stage 2. A diode large enough to halve them would draw more than the bias budget of 1.0 mA. The core adds its own mismatch to the reference, so the output currents spread with a sigma of 1.2% at typical. The block, both diodes and the stage-1 loop draw 0.72 to 0.84 mA in all.

At 1.08 V the vcas replica's PMOS source has less than its VSDsat (vcas is 0.99 V at ss and -40 C), so vcas sits lower than at 1.2 V. On this bench M2 still keeps at least 88 mV there, and in the LNA less. The sizing's bound holds vcas plus that VSDsat 50 mV under 1.2 V, and its report prints the margin at 1.08 V (-39 mV at slow_hot).

### Start-up

At every corner, for ramps of 1 us and 100 us to 1.08 and to 1.32 V, the reference current 20 us after the ramp lies within 0.0014% of its operating point (`signoff sim signoff/bias.toml startup --at vdd=1.08,1.32 --at ramp=1u,100u`). It first stays within 1% of that value 1.0 to 1.4 us after the start of a 1 us ramp, and 70 to 94 us after the start of a 100 us ramp. In the slow ramp the current follows the supply, so it enters the 1% band only near the end of the ramp.

### Proof

`tests/test_bias_proof.tcl` runs the mirror bench over seeds 1 to 40 at typical with the kit's mismatch sections and compares the spread of each output with a hand estimate from the kit's Pelgrom coefficients for the unit area (A_VT 2.2 mV um, A_beta 0.33% um, and the width and length offsets). A unit sits at gm/Id 12.9 /V, which gives a unit sigma of 0.370%, and the ratio of N output units to the two reference units has sigma 0.370% sqrt(1/N + 1/2).

The test also computes the reference current by hand and compares it with the bench within 10%. The VGS/R part is V_R / R, with the sense diode's VGS and R from the kit's rppd sheet of 260 ohm/sq, its width offset and head resistance, summed over the strips from rref to r. The core's part takes the emitter voltages of the operating point and the strips' resistance by the same rule. With equal tap voltages the two legs draw V/R_A and V/R_C, so Q1 carries their difference above Q2's current, and Q2's current I solves I R_B = n V_T ln(8 (I + V_b/R_C - V_a/R_A) / I), with n = 1.015 from the kit's pnpMPA card. The branch current I + V_b/R_C goes to the output scaled by the width ratio of MNK to MND.

| Figure | Bench | Hand | Bench over hand |
|---|---|---|---|
| sigma of `ibias1` against the reference | 0.336% | 0.309% | 1.086 |
| sigma of `ibias2` against the reference | 0.222% | 0.282% | 0.785 |
| reference current | 19.518 uA | 20.409 uA (14.926 VGS/R, 5.483 from the core) | 0.956 |

The core's branch by hand, 15.285 uA, agrees with MPA's 15.294 uA in the bench, and most of the reference's 4.4% comes from the sink, which carries 4.563 uA where its width ratio gives 5.483 uA. Sigma read as 3-sigma, the output group alone without the reference's units, and the ratio read in the wrong sense all fall outside the allowed factor of 1.5. For the reference, w and l swapped in the string, the rhigh sheet in place of rppd's, the sink's ratio inverted and the core left out all fall outside 10%. `tests/test_bias_benches.tcl` runs each bench on stub cells of ideal sources, to hold the benches' arithmetic: the worse output or stage and the least headroom picked in both orders, values just past and just inside each limit, and a missing cell or a cut control section, which must void the run. `tests/test_bias_study.tcl` runs the study script below on stub decks. The layout draws every device of the netlist with the library's generators, so `make layouts` fails on a size that they refuse.

## Post-layout against schematic

signoff's extraction adds the wiring capacitance (1427 fF) and no wire resistance, so at DC the extracted netlist differs from the schematic only in the names and order of its devices. The runs are `signoff sim signoff/bias.toml mirror iout --samples 40 --at vdd=1.2`, with and without `--schematic`, on 2026-12-24. They take every corner at 1.2 V, and the mismatch samples at typical, where the mirror row stands.

| Corner | View | iout error | ibias1 (uA) | ibias2 (uA) | Reference (uA) |
|---|---|---|---|---|---|
| typical | extracted | -3.390% | 48.305 | 116.24 | 19.519 |
| typical | schematic | -3.391% | 48.304 | 116.24 | 19.518 |
| slow_hot | extracted | -6.759% | 46.621 | 112.15 | 18.789 |
| slow_hot | schematic | -6.759% | 46.620 | 112.15 | 18.789 |
| fast_cold | extracted | +0.970% | 50.324 | 121.16 | 20.410 |
| fast_cold | schematic | +0.969% | 50.324 | 121.16 | 20.410 |

| View | Mirror error over the 40 samples | Mirror sigma | Reference over the samples (uA) |
|---|---|---|---|
| extracted | -1.80% to -0.30% | 0.276% | 19.147 to 20.012 (sigma 0.231) |
| schematic | -1.74% to -0.39% | 0.299% | 19.091 to 20.024 (sigma 0.202) |

The output currents agree within 0.002 points of error. The mirror's sigma differs by 8% between the views, because signoff renumbers the extracted devices and the same seed then gives them other draws. A sigma from 40 samples has a standard error of about 11%.

## Crossings

The specification's corners pair ss with worst-case and ff with best-case resistors and capacitors. `blocks/bias/crossings.toml` adds the corners that pair the transistors with the other passive corners, and the table gives each at -40, 27 and 85 C and at 1.08, 1.2 and 1.32 V, run once outside CI on the extracted netlist (`signoff sim blocks/bias/crossings.toml iout stages dc --samples 0 --at vdd=1.08,1.2,1.32 --at temp=-40,27,85`, 2026-12-24). The last column is the current of the block, both stage diodes, the stage-1 loop and both LNA stages from the `stages` bench, at the point where it is highest.

| Crossing | iout worst | Where | iout at 85 C, 1.08 V | Stage current worst | Least headroom | Most current of block and stages |
|---|---|---|---|---|---|---|
| ss with bcs | +22.76% | 85 C, 1.32 V | +22.45% | +30.35% (85 C, 1.08 V) | 65 mV (85 C, 1.08 V) | 8.61 mA (85 C, 1.08 V) |
| ff with wcs | -22.12% | 85 C, 1.08 V | -22.12% | -23.32% (-40 C, 1.32 V) | 83 mV (85 C, 1.08 V) | 5.51 mA (85 C, 1.08 V) |
| tt with bcs | +12.92% | 85 C, 1.32 V | +12.60% | +19.84% (85 C, 1.08 V) | 88 mV (85 C, 1.08 V) | 7.96 mA (85 C, 1.08 V) |
| tt with wcs | -15.26% | -40 C, 1.08 V | -14.79% | -16.51% (-40 C, 1.32 V) | 95 mV (85 C, 1.08 V) | 6.01 mA (85 C, 1.08 V) |
| ss with typical passives | +6.43% | 85 C, 1.32 V | +6.09% | +11.76% (85 C, 1.08 V) | 80 mV (85 C, 1.08 V) | 7.43 mA (85 C, 1.08 V) |
| ff with typical passives | -11.89% | -40 C, 1.08 V | -11.15% | -13.09% (-40 C, 1.32 V) | 86 mV (85 C, 1.08 V) | 6.30 mA (85 C, 1.08 V) |

The crossings within the specification's passive pairing meet the rows, from the Output currents table above: ss with wcs at -40 C and 1.08 V reads -8.31%, ff with bcs at 85 C and 1.08 V +3.22%. The six points of second-review case 3 (typical at -40 and 85 C, slow_hot at -40 and 27 C, fast_cold at 27 and 85 C) read at most 8.31% over the three supplies, and CI judges them in `output_current_nine`.

Five of the six crossings miss the 10% of the output-current rows, and ss with typical passives (+6.43%) misses the stage-current row. They stay in `signoff/pending` with these figures. The design review expected them (V5, X1): the VGS/R part follows the transistors' corner and rppd the passives' corner, so the two cancel where the corners pair them and add where they cross. The core's part follows rppd alone, so it lowers the error at the crossings only as far as the rows at the corners allow (Tracking at the crossings, below). At ss with bcs the whole amplifier draws more than its 8 mA row. Before the core, on VGS/R alone, the same run read +31.99% at ss with bcs and 9.41 mA.

### Crossing script

`tclsh blocks/bias/study/crossings.tcl` runs the `iout` and `stages` benches with ngspice at the ten crossings below, one run folder for each, and prints one line a point, then the worst output-current error, the highest amplifier current and the count of points over 10% or 8 mA. `-netlist` takes another netlist of the block (an extracted one, or an attempt of the study below), `-points corners` runs the specification's corners at -40, 27 and 85 C and three supplies in place of the crossings, `-options` adds an ngspice `.option` line, and `-out` writes the report. It stops with a message when a run fails, a figure is missing or is not a number, or a deck stops early. `tests/test_bias_crossings.tcl` holds it on stub decks in CI. The amplifier current is the sum of stage 1, stage 2 and the `stages` bench's `bias_ma`, which is the block with both stage diodes and the stage-1 loop.

On the block's schematic the script gives the table below (`-options "noopiter itl1=1000"`, run of 2026-12-24). Its lines equal those of the study's `blocks/bias/study/runs/blend75-crossings.txt`, which was run with `noopiter` alone on the study's copy of the same netlist. At the 27 corner points the two runs differ by at most 0.01 in the last printed digit.

| Transistors | Passives | Temp (C) | VDD (V) | Output error | Stage 1 (mA) | Stage 2 (mA) | Block and loop (mA) | Amplifier (mA) |
|---|---|---|---|---|---|---|---|---|
| ss | bcs | 85 | 1.08 | +22.45% | 3.910 | 3.724 | 0.976 | 8.610 |
| ss | bcs | -40 | 1.32 | +18.17% | 3.528 | 3.579 | 0.929 | 8.036 |
| ss | bcs | 27 | 1.2 | +20.55% | 3.722 | 3.660 | 0.958 | 8.341 |
| ff | wcs | 85 | 1.08 | -22.13% | 2.443 | 2.437 | 0.633 | 5.513 |
| ff | wcs | -40 | 1.32 | -21.62% | 2.300 | 2.426 | 0.621 | 5.348 |
| ff | wcs | 27 | 1.2 | -21.67% | 2.385 | 2.439 | 0.630 | 5.453 |
| tt | bcs | 27 | 1.2 | +11.20% | 3.435 | 3.407 | 0.888 | 7.730 |
| tt | wcs | 27 | 1.2 | -14.66% | 2.606 | 2.634 | 0.683 | 5.923 |
| ss | typical | -40 | 1.08 | +3.63% | 3.126 | 3.118 | 0.813 | 7.057 |
| ff | typical | 85 | 1.08 | -11.16% | 2.808 | 2.772 | 0.722 | 6.302 |

Nine of the ten crossings miss the output-current rows, and the amplifier passes 8 mA at the three crossings of ss with bcs. At the three points that both tables give (ss with bcs, ff with wcs and ff with typical passives, each at 85 C and 1.08 V) the schematic and the extracted netlist agree within 0.01 points of error. The same script on VGS/R alone, the block's netlist before the core (`blocks/bias/study/runs/vgs_r-crossings.txt`, run on `blocks/bias/bias.spice` as it stood at commit c6c069e, which the study keeps as `blocks/bias/study/vgs_r.spice`), read +31.53% and 9.206 mA at ss with bcs, 85 C and 1.08 V.

## Reference study

Three circuits were compared at the nine process and temperature points and three supplies by `tclsh blocks/bias/study/study.tcl` (run of 2026-12-24, `blocks/bias/study/report.txt`). Each attempt is measured against its own value at typical, 27 C and 1.2 V, because its resistor can be trimmed to any nominal.

| Attempt | Circuit | Worst at the three corners | Worst at the nine points |
|---|---|---|---|
| 1 | VGS/R, self-biased: the sense device (w 2 um, l 2 um) near its zero-temperature-coefficient point, a follower and a PMOS mirror | -25.4% (ss, 85 C, 1.08 V) | -25.4% |
| 2 | VGS/R held by an amplifier: the block before the core, `blocks/bias/study/vgs_r.spice` | +2.7% (ff, -40 C, 1.32 V) | +2.7% |
| 3 | PTAT plus CTAT over rppd: a beta multiplier (K = 8) and a weak-inversion VGS across rppd, summed | -9.0% (ss, 85 C, 1.08 V) | -9.0% |

Attempt 1 tracks the process as well as attempt 2 at 1.32 V, within 4%, but it stacks the sense device's VGS, the follower's VGS with body effect and the mirror's VSDsat, which does not fit under 1.08 V. At 1.2 V it still reads -8.5% at ss. Attempt 3 holds temperature, but its PTAT part follows 1/R and not the process, and its beta multiplier has no cascode, so it moves by up to 7% over the supply. Attempt 2 was kept, with the most margin at the three corners and at all nine points. The Banba core was added to it later, for the crossings below.

### Tracking at the crossings

A reference of the form V/R on rppd cannot hold every crossing within 10% untrimmed, because rppd's sheet alone moves the current by +11.1% at bcs and -9.1% at wcs. If the voltage follows the transistors by a share a of the sheet's 10%, the corners read about (1 - a) times 10% and the crossings about (1 + a) times 11%. VGS/R alone has a of about 1.3. The study below tries three references with less tracking against the block's own. Each is a netlist of the block with the same mirror, outputs and replica, and a reference current made of two parts: VGS/R as before, and a Banba bandgap core whose current an NMOS sink draws from the reference node r. The sink's source is the rref port, so the testbenches still read the whole reference current there. The core uses two of the kit's pnpMPA devices (emitters of 2 and 16 um², both bases and collectors on vss), its own PMOS mirror of three 32 um by 2 um devices at 14 uA, an amplifier whose inputs sit at taps of the CTAT legs (0.55 of the emitter voltage, so that the nmos pair fits at 1.08 V), and a start-up. The leg on the PTAT side is 5% lower than the other, so that the loop leaves the state in which both PNPs are off. `tclsh blocks/bias/study/blend.tcl` writes the netlists (`bandgap.spice`, `blend35.spice`, `blend75.spice`) from the share of VGS/R at typical and a current scale that centres the corners. Every figure is from `crossings.tcl` on the schematic-level netlist, with `-points corners` and with the crossings (runs of 2026-12-24, reports in `blocks/bias/study/runs/`). The new attempts run with `-options noopiter`, because without it ngspice's first Newton pass stalls in the bandgap core at some points.

| Netlist | Reference | Worst output error, three corners | Nine points | Worst stage current | Crossings | Block and loop (mA) | Amplifier at ss, bcs, 85 C, 1.08 V | At ff, wcs, -40 C, 1.32 V |
|---|---|---|---|---|---|---|---|---|
| `vgs_r.spice` | VGS/R alone, the block before the core | +3.03% (ff, 1.32 V) | +3.03% | +6.67% (ff, 85 C) | +31.53% (ss with bcs) | 0.735 to 0.761 | 9.206 mA | 5.350 mA |
| `bandgap.spice` | bandgap current, VGS/R share 0.05 | +14.19% (ff, 1.08 V) | +14.19% | +20.97% (ff, 85 C) | +12.97% (ss with bcs) | 0.723 to 0.916 | 7.913 mA | 6.247 mA |
| `blend35.spice` | blend, VGS/R share 0.35 | -9.04% (ss, 1.08 V) | -10.06% (ss, -40 C) | +16.00% (ff, 85 C) | +15.28% (ss with bcs) | 0.708 to 0.883 | 8.097 mA | 5.790 mA |
| `blend75.spice` | blend, VGS/R share 0.75 | -7.02% (ss, 1.08 V) | -8.31% (ss, -40 C, 1.08 V) | -9.43% (ss, -40 C, 1.32 V) | +22.45% (ss with bcs) | 0.723 to 0.837 | 8.610 mA | 5.348 mA |

The bandgap is the least worst at the crossings, but it misses both output-current rows at the corners, as the analysis gives for a voltage that does not follow the transistors. The share of 0.35 was chosen for 1% of margin on the output current, and it keeps the three corners (9.04%) but misses the nine points by 0.06 and the stage-current row by 6 points. The stage-current row is the tighter one: the stage currents run -1% to +6% off the output current's error at fast_cold (stage 1 at 85 C and 1.08 V is the highest), so the output current must stay within about 3.5% at ff with bcs. The share of 0.75 is the only one that holds every row at the nine points and three supplies, with 1.69 points of margin on the output current and 0.57 on the stage current. It brings the worst crossing from +31.53% to +22.45% and the amplifier at ss with bcs from 9.206 to 8.610 mA, which is still over the 8 mA row.

The blend of 0.75 is kept, and it is the block's circuit now (Circuit, above). Before it was drawn, `blocks/bias/study/blend75.toml` named the study's netlist as the block's schematic, and `signoff sim` of the other benches on it gave the table below (runs of 2026-12-24, with `noopiter`).

| Bench | Figure | Row |
|---|---|---|
| `mirror`, 40 samples at typical | -1.92% to -0.11% (mean minus and plus 3 sigma) | `mirror_ratio`, at most 3% |
| `dc`, 40 samples at typical | 0.300 to 0.317 mA | `supply_current`, at most 1.0 mA |
| `startup`, 1 us and 100 us ramps to 1.08 and 1.32 V at the three corners | 0.0117% at most (fast_cold, 1.08 V) | `startup`, at most 1% |

`blocks/bias/bias.sch` draws the same devices as `blend75.spice`, and its netlist differs only in the order of the lines and in the PNPs' area and perimeter, which the kit's symbol writes from w and l (a=2e-12 for 2p). The drawn block's figures are in Figures, above.

## Not yet covered

The crossings miss the output-current rows (and ss with typical passives the stage-current row) and stay in `signoff/pending` with their figures. No reference of the four studied holds every crossing within 10%, so a trim or a reference that does not rest on rppd is the next step. The block's symbol, LEF abstract, Verilog-A model and datasheet are not written.
