# Primitives

The mandrel package draws devices as lists of boxes in integer nanometres on named layers. `mandrel::paint` puts a list into the cell that Magic has open, and `mandrel::pin` adds a labelled port. Spirals and transformers are octagonal, so they are point lists on GDS layers instead, and `mandrel::gds::write` writes them as a GDS cell. Every layer name, rule and resistance comes from the kit table loaded by `mandrel::kit::use`. An unknown kit name, a table with a garbled value or a missing source, and a call made before any table is loaded all fail with a message.

## Finger-array MOS

`mandrel::mos` draws an `sg13_lv_nmos` or `sg13_lv_pmos` array. The fingers share source and drain contact strips, each strip is covered by Metal1, and Via1 tiles tie alternate strips to a source strap and a drain strap on Metal2, which run along the array across the finger width. The gate fingers are joined by a poly bus with one contact per finger, at the top end or at both ends. With both ends contacted, the two gate straps on Metal2 are joined by a side column on the left or right.

| Option | Default | Meaning |
|---|---|---|
| `-type` | required | `nmos` or `pmos` |
| `-w` | required | finger width in um, at least 0.83 um so that both Metal2 straps fit across it |
| `-l` | kit minimum (0.13) | gate length in um, at least the kit minimum |
| `-nf` | 1 | finger count, a whole number of at least 1 |
| `-gate` | `both` | gate contacts at `one` end or `both` ends |
| `-column` | `left` | side of the gate column when both ends are contacted |
| `-name` | `M1` | instance name in the SPICE line |
| `-nets` | `D G S B` | drain, gate, source and bulk nets |
| `-at` | `0 0` | offset in um |
| `-gate_strap` | 1.0 | width of the Metal2 gate straps in um |

Every length must lie on the kit's 5 nm drawing grid. A bad argument fails with a message that names it.

| Key of the result | Contents |
|---|---|
| `instance` | SPICE line in the extracted form, for example `XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40 rfmode=1` |
| `rg` | gate resistance in ohm that the kit's RF card gives for the array as extracted |
| `rg_terms` | sheet, interface and offset terms of one instance of the card, its length and width, the contact count and the instance total |
| `rg_drawn` | gate resistance in ohm estimated from the drawn poly and contacts |
| `rg_drawn_terms` | contact, access and channel terms of one finger, and the finger total |
| `shapes`, `bbox` | boxes in nm and their bounding box |
| `source`, `drain`, `gates` | the Metal2 straps, for routing |

### Gate resistance

The generator returns two figures. `rg` is the gate resistance that the kit's RF model card (`rfmode=1`) gives for the array as the extraction writes it, one single-finger instance per finger, all in parallel. `rg_drawn` is a physical estimate from the drawn poly and contacts. The hand sizing of the LNA must take `rg`, because that is the figure that every simulation of the block sees.

`rg` is the card's own closed form (PSP 103.6) with the card's parameters from the kit table. With W the finger width (the card's width offsets are zero in this kit), L + dL the gate length that the card uses, XGW the distance from the gate contact to the channel (0.1 um, since the kit's subcircuits leave it at its default) and n gate contacts (1 or 2, as drawn), one instance has:

| Term | Value |
|---|---|
| sheet | RSHG (W / 3n + XGW) / (n (L + dL)) |
| interface | RINT / (W (L + dL)) |
| offset | RGO, once per instance |

`rg` is the sum divided by the finger count. The nmos card has no length offset. The pmos card lengthens the gate by LVARO (1 + LVARL / L), with L in um, which is 71.3 nm at L = 0.13 um. RGO is 40 ohm for the nmos card and 22 ohm for the pmos card. Note that in the extracted form each finger carries its own RGO, so RGO adds RGO/nf to the array.

`rg_drawn` takes only what the process specification gives: a contact of 15 ohm at each contacted end of a finger and salicided poly of 7 ohm/sq (the n+ Rsil value, taken for both gate dopings). The poly runs from the contact to the channel (Gat.d at the gate length, then Cnt.e minus Gat.d at the contact width) and across the channel, where it counts one third of W/L with one end contacted and one twelfth with both.

The first-cut stage-1 sizes, which the sizing has since replaced, give, from `tclsh tests/test_gate_resistance.tcl` on 2026-12-23 (ngspice 45, ihp-sg13g2 0.3.0, mos_tt, 27 C):

| Device | `rg` | Card, simulated | `rg_drawn` |
|---|---|---|---|
| M1N, nmos 40 x 3 um / 0.13 um, both ends | 2.0080 ohm | 2.0080 ohm | 0.6094 ohm |
| Same, one end | 2.4696 ohm | 2.4696 ohm | 1.8919 ohm |
| M1P, pmos 60 x 5 um / 0.13 um, both ends | 1.1559 ohm | 1.1559 ohm | 0.5559 ohm |

The two figures differ because the card is fitted to measured RF structures and not built from the drawing. One M1N finger carries 80.3 ohm on the card (6.9 ohm sheet, 33.4 ohm interface, 40 ohm offset) against 24.4 ohm drawn (7.5 ohm of contacts, 3.4 ohm of poly access and 13.5 ohm across the channel). The interface term RINT and the offset RGO have no counterpart in the process specification, and the nmos card's RSHG of 3 ohm/sq lies below the 7 ohm/sq of the salicided poly. One M1P finger carries 69.4 ohm on the card, mostly from an RSHG of 20 ohm/sq over the lengthened gate, against 33.4 ohm drawn. `rg_drawn` shows how much of the card's figure the drawn poly and contacts account for, and is not used in simulation.

### Proof against the card

The test `tests/test_gate_resistance.tcl` holds `rg` against a hand calculation written out in the test and against the card in ngspice. The card run places one single-finger instance per finger in parallel, with the gate contact count as drawn, and reads the card's operating-point `rg`. Every run checks that figure against Re{Z11} of the gate at |VGS| = |VDS| = 0.6 V from 1 to 5 GHz, less Re{Z11} of the same card with its gate resistance terms at zero, and with two contacts against the kit's `sg13_lv_nmos` or `sg13_lv_pmos` subcircuit at `rfmode=1`. The kit table's card values are also compared with the model library itself, so that a new kit release that changes them fails the test.

The fixed list `tests/cases/gate_resistance/geometries.txt` holds 28 geometries at L = 0.13 um: a random draw of twelve (seed 72031) and nmos and pmos at 1 and 64 fingers of 1 um and 8 um, each with one and both ends. The limit is 10% at every geometry. In the run of 2026-12-23 all 28 agreed, and the worst differences were +2.8e-13 for nmos and -3.8e-13 for pmos (relative), because `rg` is the card's own formula.

A figure 10.01% high or low, a doubled or halved figure, and a missing or cut-short model library all fail the comparison. A one-end figure held against a both-ends run, and the reverse, is caught wherever the two figures lie more than 10% apart each way. In the fixed list that holds for every size but the nmos at 1 um fingers, where the interface term and RGO dominate. There one end and both ends differ by 4.8% (150.19 and 143.27 ohm at one finger, 2.3468 and 2.2386 ohm at 64 fingers), and the two cannot be told apart. At the M1N size the mix-ups read -18.7% and +23.0% and are caught.

### RF devices in a schematic

The card adds RGO once per instance. M1N written as one instance with ng=40 simulates 41.0080 ohm, while its extraction, 40 single-finger instances, simulates 2.0080 ohm. A 41 ohm gate resistance in front of a 50 ohm match would dominate the noise figure. Write every RF device of a schematic in the extracted form, one finger times m, with `rfmode=1`:

```
XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40 rfmode=1
```

The kit's subcircuit takes `m` as its own parameter and passes it to the card as `mult`, and signoff's LVS matches the line against the 40 extracted fingers. `mandrel::mos` writes its `instance` line in this form, and `primitives/netlist.tcl` writes the stage-1 pair so.

The test `tests/test_rf_instances.tcl` simulates each gate net of a stage-1 schematic and adds the card's operating-point `rg` of every instance on it in parallel. It holds the result against the same number of single-finger instances of the card within 10%. The committed schematic follows the sizes file (M1N 10 x 6 um, M1P 15 x 10 um) and reads 6.9391 ohm at GN and 7.3503 ohm at GP, equal to the card. The planted forms below keep the first cut's 40 x 3 um and 60 x 5 um, for which they were written. The run of 2026-12-23 gave:

| Netlist | GN (M1N) | GP (M1P) |
|---|---|---|
| card, 40 and 60 single-finger instances | 2.0080 ohm | 1.1559 ohm |
| first-cut schematic, ng=1 with m and `rfmode=1` | 2.0080 ohm | 1.1559 ohm |
| one instance of all fingers (`tests/cases/rf_schematic/ng40.spice`) | 41.0080 ohm | 22.7893 ohm |
| extracted form without `rfmode` (`tests/cases/rf_schematic/no_rfmode.spice`) | 0.8349 ohm | 0.0166 ohm |
| signoff's extraction as written (`tests/fixtures/stage1_pair_extracted.spice`) | 0.8349 ohm | 0.0166 ohm |
| signoff's extraction with `rfmode=1` added to every MOS line | 2.0080 ohm | 1.1559 ohm |

Without `rfmode` the kit's subcircuit selects the quasi-static card, which keeps RINT but has no RSHG and no RGO, so M1N reads 58% low and M1P 99% low. Signoff's Magic extraction writes no `rfmode`, so every post-layout RF figure must come from a netlist that adds it, which is the own extraction of the LNA. Note also that the kit's subcircuits pass ngcon=2 to the card whatever the drawing, so an array drawn with one gate end simulates through them as contacted at both ends. Draw RF devices with both ends, which is the generator's default.

The stage-1 bench of the primitives configuration is a DC operating point and is not an RF bench. It runs the extracted pair as signoff writes it, at `rfmode=0`.

## Guard ring

`mandrel::ring` draws a closed ring around a box given in nm. A `sub` ring is a p+ tap on the substrate, and a `well` ring is an n+ tap inside its own NWell. The tap is covered by Metal1 and contacted along all four sides by single contact squares at exactly the minimum pitch (Cnt.a + Cnt.b, 0.34 um), with one in each corner. The inner edge keeps at least `-gap` (default 0.5 um, at least the Activ space) from the box, and the ring is widened by less than one pitch so that its contacts fit from corner to corner. The result holds the net, the shapes, the inner and outer edges, and a Metal1 pin box.

## Common-centroid arrays

`mandrel::centroid` draws a pair or a mirror of identical units in a stated order. Each unit is a `mandrel::mos` array with its gate contacted at the top, so every unit carries the same straps. The order is a list of rows from the top, each a list of unit letters from the left, and `D` marks a dummy. A dummy has its drain, gate and source on the bulk net, so it conducts no current and LVS drops it as a shorted device.

```
mandrel::centroid -type nmos -w 8 -l 4 -bulk VSS \
    -rows {{D B B A B B D} {D B B A B B D}} \
    -devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}}
```

Every unit takes three risers on Metal3, from its source strap down and from its drain and gate straps up, to horizontal Metal4 tracks in the channels between the rows. One track for each net runs through every channel that needs it. The tracks of a net meet on a vertical Metal3 spine at the left, which carries the net's pin. The bulk spine is the outermost one and drops through Via2 and Via1 onto the guard ring, which `mandrel::ring` draws around the whole array. A pmos array in a `well` ring sits in the ring's own NWell.

| Option | Default | Meaning |
|---|---|---|
| `-type` | required | `nmos` or `pmos` |
| `-w`, `-l`, `-nf` | required, kit minimum, 1 | finger width and length in um and fingers of one unit |
| `-rows` | required | unit order, rows from the top |
| `-devices` | required | the drain, gate and source net of each device, named by one capital letter other than D |
| `-bulk` | required | net of the ring, the bodies and the dummies |
| `-ring` | `sub` for nmos, `well` for pmos | kind of guard ring |
| `-name` | `M` | prefix of the instance names |
| `-at` | `0 0` | offset in um |
| `-gap` | 0.5 | space from the array to the ring in um |
| `-ties` | 0 | 1 draws a tap strip across each channel between rows, its Metal1 run onto the ring at both ends |

A tall array needs the tie strips for the kit's latch-up rule on the distance from active area to a tie (LU.a): the bias block's mirror is two rows of 32 um units, and without a strip the middle of each row lies farther from its ring than the rule allows. The strip's tap keeps `-gap` from the ring's own tap, so the ring stays a closed frame for the guard-ring check, and only its Metal1 touches the ring.

The generator refuses an order that a layout check would later reject. Every row must be as long as the first and start and end with a dummy, every letter must name a device, and every device must have a unit. The centre of each device's units must lie within half a unit pitch of the array's centre, both along and across the rows. The message of each refusal names the row or the device. A unit too narrow for its three risers (for example one finger at L = 0.13 um) or with straps too low for a Via2 is refused as well.

| Key of the result | Contents |
|---|---|
| `order` | the rows as given |
| `units` | the unit count of each device |
| `dummies` | the number of dummy units |
| `offsets` | each device's centre off the array's centre, in unit pitches along and across the rows |
| `lines` | one SPICE line for each unit, dummies included, for example `XMA1 G G VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1` |
| `shapes`, `bbox` | boxes in nm and their bounding box |
| `pins` | the Metal3 spine of each net and the ring's Metal1 pin for the bulk |
| `places` | one `{device row column box}` for each unit, rows and columns from 0, the box of the unit in nm |
| `spines` | the Metal3 spine of each net, the bulk's included, as a box in nm, for routing onto from outside |

The schematic writes one line for each unit, because the kit's mismatch model draws one threshold, current factor, width and length offset for each instance. A single line with m=8 would average the threshold but not the width and length offsets.
## Rppd resistors

`mandrel::resistor` draws an `rppd` resistor from the kit's layers, not from a kit cell: a poly bar under Magic's `pres` type, which Magic writes as poly with the salicide block and the rppd marker, and at each end a poly head with one row of contacts and a Metal1 end.

```tcl
set r1 [mandrel::resistor -w 1 -l 88.5 -name R1 -nets {r rref vss} -along y]
puts [dict get $r1 instance]   ;# XR1 r rref vss rppd w=1u l=88.5u m=1 b=0
puts [dict get $r1 r]          ;# 22807.2, in ohm, as the kit's model gives it at typical
mandrel::paint [dict get $r1 shapes]
mandrel::hints [dict get $r1 hints]
```

| Option | Default | Meaning |
|---|---|---|
| `-type` | `rppd` | the only type so far |
| `-w`, `-l` | required | width and length of the body in um, at least Rppd.a (0.5 um) and Rppd.e (0.5 um) |
| `-name` | `R1` | instance name in the SPICE line |
| `-nets` | `A B BN` | lower end, upper end and body nets; the lower end is the left one along x |
| `-along` | `y` | direction of the body, `x` or `y` |
| `-at` | `0 0` | offset in um |

The contacts stand exactly Rppd.c (0.2 um) from the body, which is both the least and the greatest distance that the rule allows, and the poly encloses them by Cnt.d. The result holds `instance`, `type`, `w` and `l` (lengths in nm), `r` (260 ohm/sq times l over w widened by the model's two offsets of 6 nm, plus 35 ohm um over w at each end, as the kit's subcircuit computes it), `shapes`, `bbox`, `ends` (the two Metal1 ends, the lower one first) and `hints`.

Magic writes no EXTBlock layer for `pres`, and without it the kit's LVS deck sees no resistor. `hints` holds an EXTBlock box Rppd.d beyond the poly, and `mandrel::hints` sets it on the edit cell as a mask hint, which Magic writes to GDS on that layer. `tests/test_resistor.tcl` checks the body, the contacts at the block space, the Metal1 over them and the EXTBlock box of a bar along y and one along x, the value by hand and against an ngspice run of the kit's model within 0.1%, and each refused argument just past its limit. The kit's DRC and LVS judge the drawn resistors of the bias block through signoff.

## Vertical PNP

`mandrel::pnp` draws the kit's `pnpMPA` from its layers: a p+ emitter with a contact array in an NWell over nBuLay, an n+ base ring in the same well and a p+ substrate ring around the well as collector. The emitter is given by its sides (`-w`, `-l` in um) or by the area and perimeter of a netlist line (`-a` in um², `-p` in um), so that a layout can take it from the schematic. The result holds the instance line, the area and perimeter, the shapes, and the emitter, base and collector boxes for routing.

```tcl
set q [mandrel::pnp -a 2 -p 6 -name Q1 -nets {vss vss a}]
puts [dict get $q instance]   ;# XQ1 vss vss a pnpMPA a=2p p=6u
```

An emitter that holds no contact, or an area and perimeter that give no rectangle, is refused. `tests/test_pnp.tcl` checks the emitter, the gaps of the base and collector rings against NW.b1, NBL.c, pSD.c and pSD.d1, a placed copy, and a pair of devices of 2 and 16 um² that the kit's KLayout LVS deck finds as two pnpMPA with their areas. The bias block draws its two PNPs with it.

## SPICE netlists

`mandrel::netlist::read PATH` reads a netlist into a dict of subcircuits, each with its ports and its instances (nets and parameters by name), and fails on any line that is not a comment, a subcircuit line or an instance. `mandrel::netlist::value` turns a SPICE number with its suffix into a number. The bias layout takes its sizes from the schematic's netlist this way, and the tests of the bias netlist use the same reader.

## MIM arrays

`mandrel::mim` draws an array of `cap_cmim` units, `-nx` across and `-ny` up, that share one bottom plate on Metal5 and one top plate on TopMetal1. Each unit is a MIM rectangle of its own, which the extraction takes as one device, and is covered by a Vmim tile of the same size. Magic cuts the tile into 0.42 um squares 0.84 um apart and keeps them 0.36 um inside its edge, which is MIM.d. The units are MIM.b (0.6 um) apart, and both plates reach MIM.c (0.6 um) beyond the outer units, which also keeps every cut more than TV1.d inside TopMetal1.

```tcl
set cap [mandrel::mim -w 7 -l 7 -nx 2 -ny 2]
puts [dict get $cap instance]   ;# XC1 PLUS MINUS cap_cmim w=7u l=7u m=4
puts [dict get $cap c]          ;# 2.9848e-13 F
mandrel::paint [dict get $cap shapes]
mandrel::pin PLUS [list topmetal1 {*}[dict get $cap top_edge]]
mandrel::pin MINUS [list metal5 {*}[dict get $cap bottom_edge]]
```

| Option | Default | Meaning |
|---|---|---|
| `-w` | required | unit width along x in um, at least MIM.a (1.14 um) |
| `-l` | required | unit length along y in um, at least MIM.a |
| `-nx`, `-ny` | 1 | units along x and along y, whole numbers of at least 1 |
| `-name` | `C1` | instance name in the SPICE line |
| `-nets` | `PLUS MINUS` | top plate and bottom plate nets, in that order |
| `-at` | `0 0` | offset in um |

Every length must lie on the kit's 5 nm drawing grid, and the area of a unit must lie between MIM.f (1.3 um²) and MIM.g (5625 um², the largest device). A bad argument fails with a message that names it.

| Key of the result | Contents |
|---|---|
| `instance` | SPICE line with the top plate first, for example `XC1 PLUS MINUS cap_cmim w=7u l=7u m=4` |
| `c`, `c_unit` | capacitance of the array and of one unit in F |
| `c_terms` | area and perimeter terms of one unit |
| `shapes`, `bbox` | boxes in nm and their bounding box |
| `units` | the MIM boxes |
| `top`, `bottom` | the TopMetal1 and Metal5 plates, for routing |
| `top_edge`, `bottom_edge` | a strip of each plate clear of the units, for labels |
| `w`, `l`, `nx`, `ny` | the geometry, lengths in nm |

Label each plate on its strip. Over a unit, Magic holds the MIM and Vmim types in the Metal5 and TopMetal1 planes, so the plate itself is plain metal only outside the units. Magic extracts each unit as `cap_cmim` with w along x and l along y, and signoff's LVS merges the parallel units into one device, so the schematic takes one instance with m, as the `instance` line is written.

### Capacitance

The kit's `cap_cmim` subcircuit is a 55 mohm resistor in series with a capacitor of the `cmim_core` card, to which it passes w and l in um. ngspice gives each unit

C = CJ w l + 2 CJSW (w + l)

with CJ = 1.5e-15 F/um² (the SG13G2 ngspice model library, capacitors and their corner sections, cap_carea of the typical section) and CJSW = 40e-18 F/um (the same library, model cmim_core CJSW). The kit table holds them as `cmim.carea` and `cmim.cperim`, and the generator multiplies the unit's value by the unit count. A 7 x 7 um unit holds 73.5 fF of area and 1.12 fF of perimeter capacitance, 74.62 fF in all. The worst-case and best-case corners scale CJ by 1.1 and 0.9 and leave CJSW alone, and the generator gives the typical value. The card's temperature coefficients move C by about 0.02% at 85 C and at -40 C and are left out.

Signoff's extraction adds the TopMetal1 plate over plain Metal5 in the margins and in the gaps between the units, at Magic's 42.7 aF/um². In `signoff run signoff/primitives.toml` on 2026-12-24 this came to 0.78 fF between PLUS and MINUS for one 7 um unit, 2.29 fF for four and 7.56 fF for sixteen, 1.0% to 0.6% of the array.

### Proof

`tests/test_mim_sim.tcl` runs ngspice, one thread, on each committed schematic with the typical section of the kit's capacitor corners at 27 C. It drives PLUS with 1 V at 1 MHz, with MINUS grounded, and takes C = Im(I) / (2 pi f V) from the current into PLUS. The generator must lie within 5% of the simulation and within 1e-6 of the hand value written out in the test. A 1.2 x 1.2 um unit, whose perimeter term is 8.2% of its capacitance, is run beside the samples. From `tclsh tests/test_mim_sim.tcl` on 2026-12-24 (ngspice 45):

| Cell | Generator | ngspice | Hand |
|---|---|---|---|
| `mim_1`, one 7 x 7 um unit | 74.620 fF | 74.620 fF | 74.62 fF |
| `mim_4`, 2 x 2 units | 298.480 fF | 298.480 fF | 298.48 fF |
| `mim_16`, 4 x 4 units | 1193.920 fF | 1193.920 fF | 1193.92 fF |
| one 1.2 x 1.2 um unit | 2.352 fF | 2.352 fF | 2.352 fF |

All agree within 2e-16, because the generator is the card's own formula. The test applies each planted fault of `tests/faults` to a copy of the project and must reject the generator's figure from the copy:

| Fault | Generator's figure | From ngspice | Caught by |
|---|---|---|---|
| `mim_doubled`, on `mim_4` | 596.960 fF | +100% | the simulation and the hand value |
| `mim_one_unit`, on `mim_4` | 74.620 fF | -75% | the simulation and the hand value |
| `mim_area_only`, on `mim_4` | 294.000 fF | -1.50% | the hand value only |
| `mim_area_only`, on the 1.2 um unit | 2.160 fF | -8.16% | the simulation and the hand value |

The perimeter term is 1.5% of a 7 um unit and lies well inside the 5% of the simulation, so on the sample cells only the hand value tells the area term alone from the full formula. The small unit shows that the simulation catches it where the perimeter term matters.

`tests/test_mim.tcl` checks the arguments just past and just inside each limit, the shapes (every MIM MIM.c inside the Metal5 plate, units MIM.b apart, the Vmim tiles, the grid and the offset), and the capacitance of a 7 x 7 um and a 7 x 5 um unit against hand values. It also draws three arrays in Magic and reads the GDS back with KLayout. There every cut is a 0.42 um square at least MIM.d inside its MIM and TV1.d inside TopMetal1, each 7 x 7 um unit holds 25 cuts, and the smallest unit (1.14 x 1.145 um) holds one.

## Spiral inductors

`mandrel::spiral` draws an octagonal spiral on TopMetal2 that the kit's KLayout LVS deck extracts as an `inductor2`. Both leads leave at the bottom: LA on TopMetal2 into the outer turn, and LB on a TopMetal1 underpass from the inner end. Seen from above, the winding runs counter-clockwise from LA (`-sense ccw`) or clockwise (`cw`, the mirror image).

```tcl
set lg [mandrel::spiral -w 20 -s 2 -dout 335.41 -turns 4 -name LG]
puts [dict get $lg l]        ;# 5.14e-09 H
puts [dict get $lg din]      ;# 163410 nm, the d that the deck reads
set ld [mandrel::spiral_for -l 8.2e-9 -w 20 -s 2]
puts "[dict get $ld turns] turns, [dict get $ld dout] nm"   ;# 4 turns, 428850 nm
mandrel::gds::write build/lg.gds lg [dict get $lg polygons] [dict get $lg texts]
```

| Option | Default | Meaning |
|---|---|---|
| `-w` | required | trace width in um, at least TM2.a (2 um), on a 0.01 um grid |
| `-s` | required | space between turns in um, at least TM2.b (2 um) |
| `-dout` | required | outer diameter across the flats in um |
| `-turns` | required | whole turns, at least 1 |
| `-sense` | `ccw` | winding seen from above, from LA |
| `-name` | `L1` | instance name |
| `-frequency` | 5.4e9 | frequency of the skin factor in Hz |

The inner diameter is din = dout - 2 turns w - 2 (turns - 1) s. A diameter whose inner end has no room for its via pad, a turn too short for its bridge, or leads that do not clear the outer turn fail with a message that names `-dout`.

`mandrel::spiral_for -l L -w W -s S` bisects the outer diameter on the 0.01 um grid for each count of turns (`-turns`, default 1 to 8, up to `-dmax`, default 500 um) and returns the spiral with the least series resistance.

### Drawing

Each turn is one piece of TopMetal2. The winding is cut on the left side of every inner turn and the cut is bridged on TopMetal1 through two TopVia2 arrays, because the kit's deck counts the turns by the TopMetal2 pieces and derives the inner diameter from that count. Without the bridges the deck reads a spiral with an underpass as one turn. The diagonals are stepped in by the width and space rounded up to the grid, so that neither falls under its rule.

The IND marker is an octagon 2 um outside the coil with a tab down to the pins, which lie 10 um below the outer turn on the marker's edge. The IND pins carry the texts LA and LB that the deck looks for, and a text `inductor2` on TEXT sits on the outer turn. Both leads go on 4 um past the marker. Label the ports there, because inside the marker the deck takes TopMetal1 and TopMetal2 as inductor core, so a label on them names no net.

Magic has no layers for the IND pins and texts, so `mandrel::gds::write` writes the coil as a GDS cell of its own. Read it into Magic with `gds readonly true`, which keeps every layer, and place it as a subcell, as `primitives/coils.tcl` does.

| Key of the result | Contents |
|---|---|
| `polygons`, `texts` | shapes as point lists in nm on the kit table's GDS layers, and texts |
| `pins`, `ports` | IND pin boxes and the metal boxes past the marker, by LA and LB |
| `centre` | centre line in um, walked from LA to LB |
| `w`, `s`, `dout`, `din`, `turns`, `sense` | the geometry, lengths in nm |
| `l`, `r`, `r_high` | inductance in H, and series resistance in ohm at 27 C on the typical and on the high TopMetal2 sheet |
| `cs`, `cox`, `csub`, `rsub` | the underpass capacitance across the terminals, and at each terminal the oxide capacitance and the substrate's C and R |
| `tm2_length`, `tm1_length`, `drawn` | the model's path lengths on each metal and the drawn TopMetal2 centre line, in um |

### Model

The spiral carries a lumped model, because the kit ships no inductor model.

- L is the current-sheet expression for octagons (Mohan et al., Simple accurate expressions for planar spiral inductances, 1999): L = mu0 n^2 davg 1.07 / 2 (ln(2.29 / rho) + 0.19 rho^2), with davg the mean and rho the fill of the diameters across the flats.
- R is the sheet resistance times the centre-line length over the width, on TopMetal2 (11 mohm/sq, 3 um) and on the TopMetal1 underpass and bridges (18 mohm/sq, 2 um), each with the skin factor t / (delta (1 - exp(-t / delta))) at `-frequency`. At 5.4 GHz the factors are 2.649 and 1.960. A turn of centre-line apothem R has a length of 16 (sqrt 2 - 1) R, and the step to the next turn shortens its last diagonal by as much as it lengthens the next bottom side. The analytic length agrees with the drawn centre line within 0.01%.
- The sheet follows the temperature, because a deck cannot see the resistor corner: the low TopMetal2 sheet (7.5 mohm/sq) at -40 C, the typical (11) at 27 C and the high (14.5) at 85 C, linear between the three and held beyond, as the specification's corners pair them. tc1 = 3.53e-3 per kelvin, the kit models' `Rparasitic` TC1, comes on top. R at 85 C is then 1.20 times the typical value from tc1 and 1.59 times with the high sheet, and R at -40 C is 0.52 times. Note that the process specification gives 3800 ppm/K for TopMetal2 itself. With the high sheet at every temperature, which is for the crossings, R at -40 C is 1.01 times typical.
- Cs = n w^2 x 13 aF/um^2 (CATOPMET2) is the overlap of the underpass with the n turns it crosses.
- At each terminal, half the oxide capacitance of the TopMetal2 area is in series with the substrate's R and C. The oxide is the layer stack from the substrate to TopMetal2, 11.23 um at a relative permittivity of 4.1 (the field oxide scaled from 3.95), which gives 3.23 aF/um^2. The substrate path is the epi layer, 3.75 um at 20 ohm cm and 11.9, and the bulk below it is taken as the return.

Every value is in the kit table with the title and section of the kit document it was read from. `models/write.tcl` writes the same formulas as ngspice expressions of the deck's instance parameters w, s, d and nr_r into two libraries, which define the subcircuit `inductor2` with the series L and R only:

| Library | TopMetal2 sheet |
|---|---|
| `models/inductor2.lib` | from the temperature, as above; used by every configuration |
| `models/inductor2_high.lib` | the high sheet at every temperature, for the crossings |

An instance line reads `XL1 LA LB VSS inductor2 w=20u s=2u d=163.41u nr_r=4`, with d the inner diameter, as the deck extracts it. `make models` rebuilds both libraries and fails when they differ from the committed ones. signoff's `rebuilt` check cannot compare them, because it reads every `.lib` file as Liberty, so its two items stay open under the pending row `primitives:rebuilt:models/inductor2*.lib`, whose reason starts with `tool:`.

## Transformers

`mandrel::transformer` places two spirals, each a separate `inductor2` for the deck. `-primary` and `-secondary` take the options of `mandrel::spiral`. The metal ports are named LA1, LB1, LA2 and LB2.

| `-form` | Placement |
|---|---|
| `side` | side by side, `-gap` um between the outer flats (at least 6 um, so that the two markers stay apart) |
| `offset` | side by side, with the secondary raised by `-dy` um |
| `concentric` | the secondary inside the primary, turned upside down so that its leads leave at the top |

The concentric form needs two measures, because the deck merges touching IND markers and then finds one device, and takes TopMetal1 and TopMetal2 inside any marker as inductor core. The primary's marker is therefore a ring with a hole 2 um inside its inner via pad, and the secondary keeps its own marker inside the hole. The secondary's leads drop to Metal5 through TopVia2 and TopVia1 between the two markers and cross under the primary to Metal5 pins beyond it.

The mutual inductance `m` is a Neumann integral over both centre lines, each walked from LA to LB, with three filaments across each trace. `mandrel::mutual::neumann` sums a closed form for every pair of straight filaments. M is therefore signed: positive when currents entering both LA terminals aid each other. Two coils side by side and wound the same way couple negatively, because their facing sides carry opposite currents, and mirroring one of them flips the sign. `k` is m / sqrt(L1 L2).

`mandrel::transformer_for -k K` chooses the secondary's winding for the sign of K and bisects the gap on the 0.01 um grid for its size, which falls as the gap grows. For the sizes file's k of 0.02928 with Lg and Ld at 20 um and 2 um, it places the coils 32.16 um apart with the secondary clockwise, and M is 0.1901 nH.

## Own extraction of coils

Magic cannot extract the kit's inductors, so every coil cell is signed off on the project's own netlist (`extracted` in its signoff configuration). `models/extract.tcl` runs the kit's KLayout LVS deck on the cell's GDS as one flat cell and reads the `inductor` devices that it finds, with w, s, d, nr_r and the nets of their three terminals. The layout build writes a record of the drawn coils beside the GDS (`build/gds/CELL.coils`), and each found device is matched to the drawn coil whose LA and LB nets it joins, in either order, since the deck orders the terminals by position. The extraction fails when the deck's w, s or d differs from the drawing by more than 1%, when the turns differ, when a device matches no drawn coil, and on any line of the deck's netlist that it cannot read.

For each found coil the netlist holds the model instance in LA, LB order with the deck's parameters, Cs across the terminals, and at each terminal the oxide capacitance in series with the substrate's R and C to the substrate net:

```
XL1 LA1 LB1 VSS inductor2 w=20u s=2u d=163.41u nr_r=4
CL1s LA1 LB1 2.08e-14
CL1a LA1 L1_a 1.06508e-13
RL1a L1_a VSS 22.773
CL1as L1_a VSS 9.2535e-13
```

A coil that the deck does not find is left out, and its nets stay open. The coupling card of a transformer, `build/extracted/coupling.lib`, is written from the same list, only when both of its coils were found. It couples their inductors by the flattened names under the bench's DUT instance `xdut`, with the generator's signed k, and defines `k_L1_L2` for the bench:

```
.param k_L1_L2 = 0.0292804
KL1_L2 l.xdut.xl1.l1 l.xdut.xl2.l1 0.0292804
```

A card that names a missing inductor stops ngspice with "coupling to non-existent inductor", which catches no fault. `tests/test_extract.tcl` cuts the secondary's underpass of the sample transformer by 2 um inside its LB pin in a copy. The deck then finds only the primary, the netlist leaves the secondary out, the card couples nothing, and ngspice runs. The clean card on the cut netlist stops ngspice.

Note that the deck joins TopMetal1 and TopMetal2 into one core, so the underpass joins every turn that it crosses. A coil opened between its turns, for example without one of its bridges, is still found, and only an opening in a lead or in the underpass below its last crossing is seen. The case `bridge_not_written` of `tests/test_extract.tcl` shows this and is a listed miss. Plant an opened coil in a lead.

## Own layout checks

The kit's decks do not see a gap in a guard ring, a missing dummy or a broken common-centroid order, so two KLayout Python scripts under `checks/` look for them. Each reads only the GDS of a cell (`FOLDER/CELL.gds`, one flat top cell named CELL) and the intent stated in a Tcl file, which it sources. It never reads what the generator returns. For the sample cells the statements are `guard_rings` and `centroid_samples` in `primitives/cells.tcl`, and `make checks` runs both scripts on `build/gds` right after the layouts:

```
$PYTHON_EXE checks/guard_ring.py --gds build/gds --source primitives/cells.tcl --variable guard_rings [CELL ...]
$PYTHON_EXE checks/centroid.py --gds build/gds --source primitives/cells.tcl --variable centroid_samples [CELL ...]
```

Point `--source` and `--variable` at another file to check other cells, for example a block's own sizes file. Without cell names every stated cell is checked. Each script prints one PASS or FAIL line a cell with its figures, then a count line such as `guard_ring: 11 cells checked, 0 failed`, and exits with status 1 if any cell failed. A missing or unreadable GDS, a file that holds another cell, a cell that is not stated, a statement that does not source or is not a well-formed list, a missing kit rule file and any exception all fail. The Python must import `klayout` and `tkinter`. `.ci/python` finds one, and `.ci/setup` installs `klayout` into `build/python` if none does.

### Guard ring

The taps are derived as the kit's LVS deck derives them: a `sub` tap is Activ with pSD outside NWell, a `well` tap is Activ in NWell without pSD. A ring is a tap island with a hole, or an island whose bounding box holds a gate, which is then an open ring. The rings of each kind are counted against the statement. Each ring must pass three tests:

| Test | Fails when |
|---|---|
| tap closed | the tap does not loop around the gates inside it, and the opening is reported as the least growth that closes it ("tap open by 0.340 um") |
| Metal1 closed | Metal1 over the tap does not loop in the same way |
| contacted | the longest stretch of the tap's centre line without a contact is longer than one contact pitch |

A contact counts when it lies inside both the tap and its Metal1. The stretch is measured edge to edge along the centre line of the frame, through the corners. The limit is Cont width plus Cont space, Cnt.a + Cnt.b = 0.16 + 0.18 = 0.34 um, read from the kit's DRC rule values. A stretch of exactly 0.34 um passes. Note that a ring must be a rectangular frame with one hole, and any other shape fails as "not a rectangular frame". A contact at an outer corner that reaches neither side's span of the centre line is not counted, which can fail a ring but never hides a gap. The NWell enclosure and the ring's net are not checked here.

### Common centroid

The check connects Activ without GatPoly, GatPoly, Cont and Metal1 to Metal4 with their vias, and names the nets from the texts on each metal. Every Activ island that holds a gate is a unit. A unit takes the name of the device whose gate net its fingers carry and whose drain and source nets its diffusions carry, source and drain taken as a pair. A unit with every terminal on the `bulk` net is a dummy D. The units are sorted into rows from the top, a unit joining a row whose span in y it overlaps, and each row from left to right. The check fails when:

- a device or the dummies have another number of units than the rows state (`D has 3 units, stated 4`),
- the number of rows or the length of a row differs, with the missing or extra position named (`row 1 position 6: D missing`),
- a position holds another unit, and two exchanged neighbours are named as such (`row 1 positions 2 and 3 exchanged (B A, stated A B)`),
- a unit matches no device, or two devices alike.

The unit size, the finger count and the device type are not compared. The generator itself refuses an order that is not common-centroid.

### Results

`make checks` on 2026-12-24, after `make layouts` of the sample cells, passes all eleven ring cells with the longest uncontacted stretch at 0.180 um, which is one Cont space, on every ring. The centroid check reads `pair_n` as D A B B A D / D B A A B D, `mirror_n4` as D B B A B B D in both rows and `mirror_p3` as D A B C D / D C B A D, and passes all three.

On the bias block (`make bias-checks`, 2026-12-24, after `make bias-layout`) the ring check finds its four rings, two sub and two well, with the longest uncontacted stretch at 0.180 um, and the centroid check reads the 30 units of `bias_mirror` in the order that `blocks/bias/array.tcl` states. The tie strips between the mirror's rows are not rings and are not judged by the ring check. `doc/bias.md` gives the block's three layout faults.

The first run of the check, on rings whose sides were painted as contact strips, failed the well rings of `pmos_8f` and `stage1_pair` with 0.350 um and 0.345 um uncontacted next to a corner. Magic lays the cuts of each painted strip on a squares grid of its own, so a strip's last cut could stop short of the corner. `mandrel::ring` now paints every contact as a square of its own, at exactly the minimum pitch, and widens the ring by less than one pitch so that the contacts fit from corner to corner.

### Proof

`tests/test_checks.tcl` runs both scripts on synthetic cells that `tests/cases/checks/make_cases.py` writes at test time, with the statements in `tests/cases/checks/cells.tcl`. The rings have stretches of 0.345, 0.340 and 0.335 um, stretches of 0.520 and 0.400 um in both orders, a corner without its contact, a tap with its contacts and Metal1 cut by 0.34 um, Metal1 alone cut, and two rings of which the second or the first is bad. The centroid cells hold a clean pair and mirror, exchanged neighbours in the first and the second row, a dummy left out at either end, a unit too many of either device, units of two fingers, and units on foreign nets. Missing, broken and misnamed GDS files and each kind of garbled statement must fail, and the sample cells in `build/gds` must pass.

The test also draws the sample cells with Magic in copies of the project, each with one planted patch from `tests/faults/`, and requires the check to fail every cell for the planted reason. A clean copy must give the same lines as the build.

| Patch | Planted fault | Line of the check, for example |
|---|---|---|
| `ring_gap.patch` | `mandrel::ring` leaves the right side open by 0.34 um, tap, contacts and Metal1 alike | `FAIL pair_n: sub ring (-4.290 -0.575 13.350 19.105): tap open by 0.340 um, Metal1 open by 0.340 um, uncontacted stretch of 0.860 um ...` |
| `dummy_removed.patch` | `mandrel::centroid` leaves out the dummy at the right end of the first row | `FAIL pair_n: D has 3 units, stated 4; row 1 has 5 units, stated 6 (D A B B A, stated D A B B A D); row 1 position 6: D missing ...` |
| `units_exchanged.patch` | `mandrel::centroid` exchanges the first neighbours of different devices in the first row | `FAIL pair_n: row 1 positions 2 and 3 exchanged (B A, stated A B) ...` |

All eleven ring cells fail on the ring gap, and all three centroid cells on each centroid patch (`tclsh tests/test_checks.tcl`, 2026-12-24).

## Sample cells

The configuration `signoff/primitives.toml` signs off eighteen cells drawn by `primitives/draw.tcl`, and ends SIGNOFF OPEN only on the `tool:` row of the model libraries. The schematics of the MOS arrays and the ring are the SPICE files beside them, written apart from the layout. `primitives/netlist.tcl` writes the others from `blocks/lna/sizes.tcl`, the sample list `primitives/cells.tcl` and the generators, and signoff compares them with the committed copies.

| Cell | Contents | Area |
|---|---|---|
| `nmos_1f`, `pmos_1f` | one finger of 1 um, one gate end, in a body ring | 11.2 um², 18.7 um² |
| `nmos_8f`, `pmos_8f` | 8 fingers of 2 um, one gate end | 31.4 um², 40.1 um² |
| `nmos_dc`, `pmos_dc` | 4 fingers of 5 um, both gate ends | 50.2 um², 59.8 um² |
| `ring` | a pmos in its well ring, inside a substrate ring | 39.6 um² |
| `stage1_pair` | M1N and M1P at the sizes of `blocks/lna/sizes.tcl`, each in its ring, drains joined on Metal2 | 377.5 um² |
| `spiral_small` | spiral of 2 turns, 10 um wide at 2 um, 110 um across | 17060 um² |
| `spiral_lg` | Lg of the sizes file from `mandrel::spiral_for`: 3 turns, 20 um at 2 um, 267.63 um across | 83203 um² |
| `transformer` | Lg and Ld (4 turns, 428.85 um across) side by side at the sizes file's k | 369630 um² |
| `concentric` | a spiral of 2 turns, 20 um wide and 300 um across, around `spiral_small`'s coil | 106630 um² |
| `mim_1`, `mim_4`, `mim_16` | MIM arrays of one, 2 x 2 and 4 x 4 units of 7 x 7 um, from `mim_samples` in `primitives/cells.tcl` | 67.2 um², 249.6 um², 961.0 um² |
| `pair_n` | nmos pair of four 4 x 1 um units each, A B B A over B A A B, with dummies, sources joined | 349.6 um² |
| `mirror_n4` | 1:4 nmos mirror, diode A of two 8 x 4 um units and output B of eight, B B A B B in both rows | 967.2 um² |
| `mirror_p3` | 1:1:1 pmos mirror of two 6 x 3 um units each, A B C over C B A, in its well ring | 553.2 um² |

Each coil cell sits in a substrate ring at least 5 um outside it, labelled VSS, which is also the substrate terminal of its inductors. The areas and the current below are from `signoff run signoff/primitives.toml` on 2026-12-24, which passed DRC, LVS and extraction on every cell. The bench `primitives/bench/stage1_dc.sp` biases the extracted pair on the stage-1 bias loop of the sizes file (MD1 of two of M1N's 6 um fingers at 13 times 50 uA, its drain held at the output by MPR) and feeds M1P's gate from the output through 10 kohm.

| Corner | Current through the pair |
|---|---|
| typical | 3.084 mA |
| slow_hot | 3.123 mA |
| fast_cold | 3.009 mA |

The bench `primitives/bench/mirror.sp` feeds 100 uA into the diode of the extracted `mirror_n4` and holds its output at half the supply, where the bias block's load will hold it. It prints the ratio error, the output current's deviation from four times the reference in percent. A row of the project's own holds its spread over the 40 fixed-seed mismatch samples of signoff at the typical corner to at most 1.5%, half the bias block's limit, because the bias block adds the spread of its reference and its other mirrors. signoff judges the worse end of the mean plus or minus three sigma. In the same run the row read 1.110%, from a mean of +0.374% and a sigma of 0.245%. The mean comes from the output's drain voltage (0.6 V) above the diode's (0.570 V).

`tests/test_mirror_sim.tcl` runs the same bench on the schematic over seeds 1 to 40 and holds its sigma against Pelgrom's law within a factor of 1.5. The hand value takes gm/Id of a diode unit from a nominal run (5.224 /V at 50 uA) and the kit's mismatch coefficients from the kit table, which the test compares with the model library: 3.9 mV um for the threshold and 0.5% um for the current factor over the square root of the unit area, and 4 nm of width and 2 nm of length for each instance. One 8 x 4 um unit then spreads by 0.377%, and the ratio of two units to eight by 0.377% times the square root of 1/2 + 1/8, 0.298%. The bench gave 0.287% (`tclsh tests/test_mirror_sim.tcl`, 2026-12-24), 0.962 of the hand value. Three planted mistakes in the hand value fall outside the factor: three sigma taken for sigma, the area of four units for one, and the output group alone.

The coil model of each coil of the sample cells, at 27 C on the typical sheet, agrees with the hand calculation written out in `tests/test_spiral.tcl` (run of 2026-12-23):

| Coil | L | R | R at 85 C | Cs | Cox | Csub | Rsub |
|---|---|---|---|---|---|---|---|
| 10 um, 2 turns, 110 um (`spiral_small`, inside `concentric`) | 0.527 nH | 1.890 ohm | 3.002 ohm | 2.6 fF | 9.6 fF | 83.5 fF | 252.4 ohm |
| 20 um, 4 turns, 335.41 um (Lg) | 5.140 nH | 5.020 ohm | 7.973 ohm | 20.8 fF | 106.5 fF | 925.4 fF | 22.8 ohm |
| 20 um, 4 turns, 428.85 um (Ld) | 8.200 nH | 6.825 ohm | 10.838 ohm | 20.8 fF | 146.6 fF | 1273.3 fF | 16.5 ohm |
| 20 um, 2 turns, 300 um (`concentric`) | 1.838 nH | 2.640 ohm | 4.193 ohm | 10.4 fF | 55.9 fF | 485.4 fF | 43.4 ohm |

Cox, Csub and Rsub are each terminal's. The generator's k is 0.02928 for `transformer` and 0.1334 for `concentric`.

### Coupling bench

`spice.include` reaches every run of a configuration, and the coupling card names inductors that only the transformer has. Under `signoff/primitives.toml` it stops the stage-1 bench with "coupling to non-existent inductor", so the transformer's bench has a configuration of its own, `signoff/coupling.toml`, which also signs off the cell. The bench `primitives/bench/coupling.sp` drives each coil of the extracted transformer in turn with 1 A at 100 MHz, the other open, and takes k = M / sqrt(L1 L2) from the open-circuit voltages. A project row holds it within 1% of the generator's k, which the card also carries. From `signoff run signoff/coupling.toml` on 2026-12-24:

| Corner | Generator's k | k in ngspice | Difference | Lg | Ld |
|---|---|---|---|---|---|
| typical | 0.029280 | 0.029315 | +0.12% | 5.138 nH | 8.197 nH |
| slow_hot | 0.029280 | 0.029350 | +0.24% | 5.133 nH | 8.185 nH |
| fast_cold | 0.029280 | 0.029298 | +0.06% | 5.141 nH | 8.202 nH |

The secondary is drawn clockwise and the deck lists its LB terminal first, so the positive k in ngspice shows that the card's sign follows the drawing through the extraction.

### Proof

| Test | What it holds |
|---|---|
| `tests/test_spiral.tcl` | L, R, Cs, Cox, Csub and Rsub of six geometries against hand calculations within 1% (all agree to 0.001%), the analytic length against the drawn centre line within 0.5%, the model's L against the kit's own estimate for its one-turn cell (33.303 pH, model 35.243 pH, +5.8%, within 10%), R at 85 C 1.20 times typical and 1.59 with the high sheet, and every argument just past and just inside its limit |
| `tests/test_mutual.tcl` | the Neumann integral against Maxwell's formula for coaxial circles on concentric 256-gons at three gaps (within 0.005%) and against Grover's parallel-filament formula summed over two squares side by side at three gaps, the sign of both, and the sign flip of a mirrored or reversed path |
| `tests/test_transformer.tcl` | the sign of M side by side and concentric and its flip with a mirrored secondary, the fall of k with the gap, `transformer_for` within 0.01% of its k, and the arguments |
| `tests/test_inductor_model.tcl` | L and R of both libraries in ngspice against the generator at -40, 27 and 85 C within 0.1% |
| `tests/test_extract.tcl` | the reading of the deck's netlist, the matching in both terminal orders, garbled and missing inputs and the kit name `nokit`, and the cut coil |

Three cases of `tests/test_transformer.tcl` are listed misses. They hold M of the drawn pair against single loops at the coils' mean diameters as a rough bound, which comes 8% to 19% under it. One loop for each turn comes within 3% to 5%.
