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
| `instance` | SPICE line, for example `XM1N OUT GN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=40` |
| `rg` | gate resistance in ohm |
| `rg_terms` | contact, access, channel and interface terms of one finger, and the finger total |
| `shapes`, `bbox` | boxes in nm and their bounding box |
| `source`, `drain`, `gates` | the Metal2 straps, for routing |

### Gate resistance

The gate resistance is computed from the drawn poly and contacts. Each finger end has one contact (15 ohm, from *SG13G2 Process Specification*, 2.14) and a stretch of poly from the contact to the channel, Gat.d at the gate length and then Cnt.e minus Gat.d at the contact width. The gate sheet resistance and the gate interface resistance are those of the kit's RF model cards (RSHG and RINT), since the process specification gives only the silicided poly resistor. With R_end for the contact and access, R_ch for the sheet resistance times W/L, and R_int for RINT/(W L), one finger gives:

| Gate contacts | Finger resistance |
|---|---|
| one end | R_end + R_ch/3 + R_int |
| both ends | R_end/2 + R_ch/12 + R_int |

The array's gate resistance is the finger value divided by the finger count.

The test `tests/test_gate_resistance.tcl` holds the formula against a hand calculation written out in the test, and against the kit model in ngspice 45 with the ihp-sg13g2 0.3.0 cards at rfmode=1, mos_tt and 27 C. The model's figure is its own operating-point output `rg`, checked in every run against Re{Z11} of the gate at |VGS| = |VDS| = 0.6 V from 1 to 5 GHz less Re{Z11} of the same card with its gate resistance terms at zero. The model adds `rgo` once per instance whatever the finger count, and a drawn array has no such term, so `rgo` (40 ohm for nmos, 22 ohm for pmos) is taken off the model's figure before the comparison. Agreement is required within 25%. The figures below are from the run of that test on 2026-12-23.

| Device | Generator | Model less rgo | Difference | Result |
|---|---|---|---|---|
| M1N, nmos 40 x 3 um / 0.13 um, both ends (model ngcon 2) | 1.2033 ohm | 1.0080 ohm | +19.4% | agrees |
| Same, one end (model ngcon 1) | 1.8601 ohm | 1.4696 ohm | +26.6% | listed miss |
| M1P, pmos 60 x 5 um / 0.13 um, both ends (model ngcon 2) | 1.3817 ohm | 0.7893 ohm | +75.1% | listed miss |

The hand value at M1N is 1.203265 ohm with both ends and 1.860056 ohm with one end, equal to the generator's. A doubled or halved figure and a one-end layout read against a both-ends model (+84.5%) are caught by the 25% agreement. A both-ends layout read against a one-end model is not (-18.1%), because the interface term is 70% of a finger at this width. The generator's excess at one end comes from the contact and poly access, which the model does not carry. For the pmos card the model takes the gate sheet over an effective length of L + 96.95 nm (1 - 0.03438 um / L), 0.2013 um at L = 0.13 um, where the generator takes the drawn length, and the card's RSHG of 20 ohm/sq is large beside the channel. These three cases stand in `tests/misses`.

### Gate resistance in schematic and layout

The model's `rgo` makes a schematic device and its extracted layout differ. A schematic instance with ng=40 carries 40 ohm of `rgo` once. The extraction writes the array as 40 single-finger instances, each with its own 40 ohm, so the parallel value is only 1 ohm. The same test run gave:

| M1N, nmos 40 x 3 um / 0.13 um | Model gate resistance |
|---|---|
| one instance, ng=40 | 41.0080 ohm |
| 40 instances of one finger in parallel | 2.0080 ohm |

You should therefore size from the extracted form, or write the schematic with one instance per finger as the extraction does, because a 41 ohm gate resistance in front of a 50 ohm match dominates the noise figure. Note also that the kit's `sg13_lv_nmos` and `sg13_lv_pmos` subcircuits pass ngcon=2 to the card, so an extracted array is simulated as contacted at both ends even when it is drawn with one.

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
| `stage1_pair` | M1N and M1P at the first-cut sizes, each in its ring, drains joined on Metal2 | 553.7 um² |

The areas and the current below are from `signoff run signoff/primitives.toml` on 2026-12-23, which passed DRC, LVS and extraction on every cell. The bench `primitives/bench/stage1_dc.sp` biases the extracted pair with M1N's gate on a 1:30 mirror diode at 100 uA and M1P's gate fed from the output through 10 kohm.

| Corner | Current through the pair |
|---|---|
| typical | 2.863 mA |
| slow_hot | 2.764 mA |
| fast_cold | 2.938 mA |
