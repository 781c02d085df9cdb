# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main at commit fe7c21d, run with an empty HOME and a bare environment under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| set-up before the stages, with scikit-rf installed into `build/rf` from PyPI on the clean clone (the whole run less the stages) | 19 s |
| setup | 0.5 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the five stage-2 candidates, the sizes file, and the sized amplifier at three corners) | 34.9 s |
| layouts (Magic, fourteen primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected, then the bias block and its mirror cell) | 11.9 s |
| checks (the own guard-ring check on eleven sample cells and the bias block, and the centroid check on three sample cells and the bias mirror) | 0.9 s |
| netlists (the primitives, the bias block's netlist by xschem and its stage bench, the LNA's schematic with its concentric transformer searched, its coupling card and its netlist by xschem) | 4.1 s |
| models (the two inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 14.3 s |
| unit tests, of which 59.7 s for the bias block's proof, 49.2 s for the own checks (four copies of the project drawn in Magic), 28.2 s for the coil extraction, 24.3 s for the S-parameter bench and its scikit-rf post script on stub cells (11 s of it on a stub of 400 MOS instances), 17.9 s for the gate resistance and 11.3 s for the transformers | 234.0 s |
| signoff on `primitives` (DRC, LVS, extraction of eighteen cells, the stage-1 bench at three corners and the mirror bench over 40 mismatch samples) | 26.0 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 12.5 s |
| signoff on `lna` (the schematic's sparam, noise and dc benches at three corners, and the three input-width faults, each rebuilt in a copy) | 54.4 s |
| signoff on `bias` (DRC, LVS and extraction of the block; on the extracted netlist the mirror and stage benches over 40 samples each, the output currents and stage benches at 27 points, start-up at twelve; the three layout faults, each rebuilt in a copy and checked) | 90.4 s |
| whole run | 504 s |

The budget is 50 minutes on two cores. The LNA's linearity bench with its two-tone runs, its layout, its extraction and its layout faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
