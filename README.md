# mandrel

mandrel is a Tcl library of layout primitives for the IHP SG13G2 process, run inside Magic, and the RF blocks built from it. Its first blocks are a broadband low-noise amplifier for 2.4 to 5.4 GHz, designed by the dual reactive feedback method (feedback through Cgd and a transformer, LC-ladder input, current-reuse inverter and cascode), and the bias block that feeds it. You can place both next to a receiver.

The library draws multi-finger MOS arrays that report their gate resistance, guard rings, common-centroid pairs and mirrors with dummies, rppd resistors, pnpMPA vertical PNPs, MIM capacitor arrays, and octagonal spiral inductors and transformers that the kit's LVS deck extracts, with their lumped model and signed mutual inductance. Every layer name, rule value and sheet resistance comes from a kit table (`mandrel/kit/ihp-sg13g2.tcl`), each with the title and section of the kit document it was read from.

## Blocks

| Block | Configuration | State |
|---|---|---|
| Sample cells of the library (`primitives/`): nmos and pmos arrays at three sizes, a guard ring, the stage-1 input pair, a common-centroid pair, a 1:4 nmos and a 1:1:1 pmos mirror, MIM arrays of 1, 4 and 16 units, two spirals, the LNA's transformer and a concentric pair | `signoff/primitives.toml` | SIGNOFF OPEN on one `tool:` row only: signoff's rebuilt check reads the SPICE model libraries as Liberty, and `make models` compares them instead |
| The LNA's transformer with its coupling card and k bench | `signoff/coupling.toml` | signed off, SIGNOFF PASS |
| LNA (`blocks/lna/`) | `signoff/lna.toml` | sized by `sizing/bsnim.tcl` (`doc/sizing.md`), schematic written from the sizes file with its S-parameter, noise and dc benches; every binding row met on the schematic at the three corners, no layout yet, SIGNOFF OPEN on the post-layout rows, the linearity bench and one input-width fault that the NF row cannot catch (`doc/lna.md`) |
| Bias block (`blocks/bias/`) | `signoff/bias.toml` | schematic in xschem, layout drawn by `blocks/bias/layout.tcl`, a VGS/R reference with a Banba bandgap core on two pnpMPA, every row met on the extracted netlist at the three corners, signed off, SIGNOFF PASS (`doc/bias.md`); its crossings outside the specification's corners miss by up to +23% and -22% and stay listed in `signoff/pending`, and `blocks/bias/study/crossings.tcl` runs them outside CI |

## Setting up and building

On a fresh machine, run one of:

```
make        # installs what is missing, builds every layout and netlist, runs signoff on every configuration
make test   # the same, with the unit tests before signoff
```

Both start with `.ci/setup`, which installs the Debian packages that the project uses (`tcl`, `make`), installs scikit-rf 2.3.0 from PyPI into the Python of `build/rf` for the LNA's S-parameter post script, and checks the tools that must already be on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches at every corner, the lock of the specification and the pending list |
| Magic 8.3 | drawing the layouts of the sample cells and the bias block through the mandrel package (`magic -dnull -noconsole` with the kit's magicrc) |
| ngspice 45 | the sizing decks, the gate-resistance checks against the kit model and the inductor model tests |
| xschem 3.4 | writing the blocks' netlists from their schematics (`blocks/netlist.sh`, with the kit's xschemrc) |
| KLayout | the kit's DRC and LVS decks, run by signoff, and the kit's LVS deck in the own extraction of the coils |
| Python with the `klayout` module and `tkinter` | the own guard-ring and centroid checks (`.ci/python` finds one, and `.ci/setup` installs `klayout` into `build/python` where none is found) |
| ihp-sg13g2 under `PDK_ROOT` | models, magicrc and decks (default `PDK_ROOT=/opt/pdk`) |

`.ci/run` is what CI runs. It calls `make test`, prints the rows of `signoff/pending` with their count, and prints the time of each stage.

## Sizing

`sizing/bsnim.tcl` sizes the LNA by the dual reactive feedback method from device values that ngspice takes from the kit's models at each corner, and writes `blocks/lna/sizes.tcl`, which the schematics and layouts read. `make sizing` rebuilds the device table, the sizes file and `sizing/report.txt` and fails when they differ from the committed ones or when a bound of headroom, current or the gate feed is missed. The input ladder is fitted on an ngspice run of the sized amplifier's input. `make sizes` writes the rebuilt files over the committed ones. `doc/sizing.md` gives the chosen values, the hand and simulated noise parameters side by side, and the noise budget.

## Bias block schematic

The bias block is drawn in xschem (`blocks/bias/bias.sch`) with the kit's `sg13g2_pr` symbols, and `blocks/bias/bias.sym` is its symbol in the LNA. `make netlists` runs `blocks/netlist.sh`, which has xschem write the netlist in batch mode with the kit's xschemrc, drops the line that names the clone's path and puts the title line first. It fails when xschem is missing or writes no netlist, or when a symbol is not found. signoff compares `build/netlists/bias.spice` with the committed `blocks/bias/bias.spice`. After you edit the schematic, run `make bias-netlist` to write the committed copy. `tests/test_bias_netlist.tcl` holds the committed netlist against the target circuit: the port order, kit devices with m=1 and ng=1, the units on each mirror output and the other devices with their nets and sizes.

Every mirror unit is its own instance, so a unit is added by copying one unit's symbol, wires and labels in the schematic and giving it the next name (ME13) and a free place in its row. `blocks/bias/array.tcl` states the rows that the layout draws, and `tests/test_bias_netlist.tcl` takes each role's count from it, so a unit is added there too. The circuit, its benches and figures are in `doc/bias.md`.

## LNA schematic and benches

`blocks/lna/schematic.tcl` writes the LNA's xschem schematic `blocks/lna/lna.sch` and the coupling card of its transformer `blocks/lna/coupling.spice` from the sizes file, with the coils drawn by the spiral and transformer generators (`blocks/lna/coils.tcl`), and `blocks/netlist.sh` has xschem write `blocks/lna/lna.spice` from it. `make netlists` rebuilds all three under `build/netlists`, where signoff compares them with the committed copies, and `make lna-netlist` writes the committed copies after the sizes change. `tests/test_lna_netlist.tcl` holds every device of the netlist to the sizes file. The benches under `blocks/lna/bench/` measure the S-parameters (with a scikit-rf recomputation from `.ac`), the noise figure with a Lane fit of the noise parameters, and the supply current. `doc/lna.md` gives the circuit and its figures at every corner.

## Bias block layout

`blocks/bias/layout.tcl` draws the block in Magic with the mandrel package and writes `build/gds/bias.gds` and the mirror cell `build/gds/bias_mirror.gds`; `make layouts` runs it after the sample cells, and `make bias-layout` runs it alone. It takes every size from `blocks/bias/bias.spice` and the mirror's unit order from `blocks/bias/array.tcl`, so a change of the schematic reaches the layout. `make bias-checks` runs the own guard-ring and centroid checks on the block alone, as its three layout faults in `signoff/bias.toml` do.

## Sign-off

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the block is not signed off. The specification is locked in `signoff/lna.limits.toml` and `signoff/bias.limits.toml`, copied unchanged from the project's lock, and `signoff lock` compares the copies. Until the LNA is drawn, its layout is empty, signoff holds its schematic to each row as the item ROW/schematic, and its rows stand in `signoff/pending`.

Two of the kit's rules are often measured by a script of a project's own: the largest distance of 20 um from any N+ Activ in PWell to a substrate tie (LU.b), and the space beside wide lines (M1.e and M1.f on Metal1, M2.e to M5.e and M2.f to M5.f on Metal2 to Metal5, TM2.bR on TopMetal2). Both are rules of the kit's KLayout DRC deck, which the `drc` check of `signoff run` runs on every layout and judges, so the project writes no check of its own for them.

## Own layout checks

The kit's decks do not see a gap in a guard ring, a missing dummy or a broken common-centroid order. `make checks`, part of `make views`, runs two KLayout Python scripts under `checks/` on the sample layouts and on the bias block. They read only the GDS and the statements in `primitives/cells.tcl` and `blocks/bias/array.tcl` (the guard rings of each cell, and the unit order and nets of each centroid cell), and fail on a ring that is open or has a stretch without contacts longer than one contact pitch, and on a unit order that differs from the statement. `doc/primitives.md` describes both.

## Coils

`make views` draws the coil cells, writes the inductor model libraries `models/inductor2.lib` and `models/inductor2_high.lib` with `models/write.tcl` and fails when they differ from the committed ones, and extracts each coil cell with `models/extract.tcl`. The extraction runs the kit's KLayout LVS deck, writes one model instance with its oxide and substrate network for each coil that the deck finds (`build/extracted/CELL.spice`), and writes the transformer's coupling card (`build/extracted/coupling.lib`) only when both of its coils were found. `doc/primitives.md` describes the generators, the model and the extraction.

## Using the library

Load the package and a kit table in Magic, then ask for a device and paint it:

```tcl
lappend auto_path /path/to/mandrel/mandrel
package require mandrel
mandrel::kit::use ihp-sg13g2

set m1n [mandrel::mos -type nmos -w 3.0 -l 0.13 -nf 40 -gate both -name M1N -nets {OUT GN VSS VSS}]
mandrel::paint [dict get $m1n shapes]
set ring [mandrel::ring -kind sub -around [dict get $m1n bbox] -net VSS]
mandrel::paint [dict get $ring shapes]
puts [dict get $m1n instance]   ;# XM1N OUT GN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=40 rfmode=1
puts [dict get $m1n rg]         ;# 2.008, the kit's RF card for the extracted array, in ohm
puts [dict get $m1n rg_drawn]   ;# 0.609, the estimate from the drawn poly and contacts
```

The instance line is written in the extracted form, one finger times m with `rfmode=1`, so that a schematic simulates the gate resistance of its layout. `doc/primitives.md` describes the generators and their gate resistance. `doc/design_review.rst` tracks the findings of the design reviews, and `doc/sizing.md` describes the sizing.

## Tests

`tclsh tests/run.tcl` runs every `tests/test_*.tcl` and ends with `N passed, N failed`. A case that fails and is understood stays in the tests and is listed with its reason in `tests/misses`. A listed miss is counted as failed but does not fail the run, and any other failure does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `mandrel/` | the Tcl package and its kit tables |
| `models/` | the inductor model libraries and their generator, and the own extraction of coil cells |
| `sizing/` | the hand-sizing script, its decks and the device table |
| `blocks/lna/`, `blocks/bias/` | sizes, schematics, layout scripts and benches of the blocks |
| `primitives/` | the sample cells, their schematics and benches |
| `checks/` | the own guard-ring and centroid checks |
| `signoff/` | configurations, the locked limits, `pending` |
| `tests/` | test scripts, `cases/` (inputs written for the tests), `fixtures/` (files taken from elsewhere), `faults/` (planted faults as patches that a test applies to a copy of the project), `lib/` |
| `doc/` | user guide and the design review table |
