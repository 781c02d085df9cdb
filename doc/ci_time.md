# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main at commit 6a7ba7f, run with an empty HOME and a bare environment under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| set-up before the stages, with scikit-rf installed into `build/rf` from PyPI on the clean clone (the whole run less the stages) | 20 s |
| setup | 0.6 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the five stage-2 candidates, the input of the sized amplifier at three corners in each of the ladder fit's three rounds with the fit's grids, and the sized amplifier at three corners) | 43.2 s |
| layouts (Magic, fourteen primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected, then the bias block and its mirror cell) | 9.0 s |
| checks (the own guard-ring check on eleven sample cells and the bias block, and the centroid check on three sample cells and the bias mirror) | 1.2 s |
| netlists (the primitives, the bias block's netlist by xschem and its stage bench, the LNA's schematic with its concentric transformer searched, its coupling card and its netlist by xschem) | 3.8 s |
| models (the three inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 13.0 s |
| unit tests, of which 91.7 s for the bias block's proof, 47.8 s for the own checks (four copies of the project drawn in Magic), 30.0 s for the coil extraction, 22.3 s for the S-parameter bench and its scikit-rf post script on stub cells, 21.2 s for the gate resistance and 12.6 s for the transformers | 289.1 s |
| signoff on `primitives` (DRC, LVS, extraction of eighteen cells, the stage-1 bench at three corners and the mirror bench over 40 mismatch samples) | 31.9 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 14.1 s |
| signoff on `lna` (the schematic's sparam, noise and dc benches at three corners, and the three input-width faults, each rebuilt in a copy) | 72.1 s |
| signoff on `bias` (DRC, LVS and extraction of the block with its Banba core; on the extracted netlist the mirror and stage benches over 40 samples each, the output currents and stage benches at 27 points, start-up at twelve; the three layout faults, each rebuilt in a copy and checked) | 159.3 s |
| whole run | 657 s |

The bias block's proof and sign-off take longer since the Banba core was added (48.7 s and 87.3 s at commit 43c6f5d, 517 s in all).

The closure study (`blocks/lna/study/closure.tcl`) and the crossings are run outside CI.

The budget is 50 minutes on two cores. The LNA's linearity bench with its two-tone runs, its layout, its extraction and its layout faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
