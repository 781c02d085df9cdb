# Primitives

The mandrel package draws devices as lists of boxes in integer nanometres on named layers. `mandrel::paint` puts a list into the cell that Magic has open, and `mandrel::pin` adds a labelled port. Every layer name, rule and resistance comes from the kit table loaded by `mandrel::kit::use`. An unknown kit name, a table with a garbled value or a missing source, and a call made before any table is loaded all fail with a message.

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

`mandrel::ring` draws a closed ring around a box given in nm. A `sub` ring is a p+ tap on the substrate, and a `well` ring is an n+ tap inside its own NWell. The tap is contacted along all four sides and covered by Metal1. The inner edge keeps at least `-gap` (default 0.5 um, at least the Activ space) from the box. The result holds the net, the shapes, the inner and outer edges, and a Metal1 pin box.

## Sample cells

The configuration `signoff/primitives.toml` signs off eight cells drawn by `primitives/draw.tcl`. Their schematics are the SPICE files beside them, written apart from the layout, except `stage1_pair.spice`, which `primitives/netlist.tcl` writes from `blocks/lna/sizes.tcl`.

| Cell | Contents | Area |
|---|---|---|
| `nmos_1f`, `pmos_1f` | one finger of 1 um, one gate end, in a body ring | 9.8 um², 15.9 um² |
| `nmos_8f`, `pmos_8f` | 8 fingers of 2 um, one gate end | 30.1 um², 39.2 um² |
| `nmos_dc`, `pmos_dc` | 4 fingers of 5 um, both gate ends | 46.9 um², 55.9 um² |
| `ring` | a pmos in its well ring, inside a substrate ring | 32.0 um² |
| `stage1_pair` | M1N and M1P at the sizes of `blocks/lna/sizes.tcl`, each in its ring, drains joined on Metal2 | 299.5 um² |

The areas and the current below are from `signoff run signoff/primitives.toml` on 2026-12-23, which passed DRC, LVS and extraction on every cell. The bench `primitives/bench/stage1_dc.sp` biases the extracted pair with M1N's gate on a 1:30 mirror diode at 100 uA (one finger of 2 um, MD1 of the sizes file) and M1P's gate fed from the output through 10 kohm.

| Corner | Current through the pair |
|---|---|
| typical | 3.432 mA |
| slow_hot | 3.316 mA |
| fast_cold | 3.526 mA |
