# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main at commit fcf6b11, run with an empty HOME under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.1 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the five stage-2 candidates, the sizes file, and the sized amplifier at three corners) | 28.8 s |
| layouts (Magic, fourteen primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected) | 7.5 s |
| checks (the own guard-ring check on eleven cells and the centroid check on three) | 0.3 s |
| netlists (the primitives, the bias block's netlist by xschem and its stage bench) | 1.9 s |
| models (the two inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 12.6 s |
| unit tests, of which 46.5 s for the own checks (four copies of the project drawn in Magic, one clean and three with a planted patch), 44.7 s for the bias block's proof (its mirror over 40 seeds, clean and with the ratio read in the wrong sense), 25.8 s for the coil extraction, 17.7 s for the gate resistance over the fixed list of geometries, 6.4 s for the 1:4 mirror over 40 seeds, 6.0 s for the MIM generator, 5.9 s for the transformers and 2.8 s for the bias benches on stub cells | 168.9 s |
| signoff on `primitives` (DRC, LVS, extraction of eighteen cells, the stage-1 bench at three corners and the mirror bench over 40 mismatch samples) | 25.6 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 11.3 s |
| signoff on `lna` (no layout yet) | 0.5 s |
| signoff on `bias` (the schematic: the mirror and stage benches over 40 samples each, the output currents and stage benches at 27 points, start-up at twelve) | 59.2 s |
| whole run | 318 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
