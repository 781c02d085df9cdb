# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main at commit 8f749e0, run with an empty HOME and a bare environment under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.1 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the five stage-2 candidates, the sizes file, and the sized amplifier at three corners) | 32.1 s |
| layouts (Magic, fourteen primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected, then the bias block and its mirror cell) | 9.5 s |
| checks (the own guard-ring check on eleven sample cells and the bias block, and the centroid check on three sample cells and the bias mirror) | 0.9 s |
| netlists (the primitives, the bias block's netlist by xschem and its stage bench) | 2.3 s |
| models (the two inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 14.9 s |
| unit tests, of which 64.6 s for the bias block's proof (its mirror over 40 seeds, clean and with the ratio read in the wrong sense), 51.9 s for the own checks (four copies of the project drawn in Magic, one clean and three with a planted patch), 29.6 s for the coil extraction, 20.4 s for the gate resistance over the fixed list of geometries, 10.2 s for the transformers, 9.4 s for the bias study on stub decks, 8.5 s for the MIM generator and 7.8 s for the 1:4 mirror over 40 seeds | 226.4 s |
| signoff on `primitives` (DRC, LVS, extraction of eighteen cells, the stage-1 bench at three corners and the mirror bench over 40 mismatch samples) | 34.6 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 15.3 s |
| signoff on `lna` (no layout yet) | 0.6 s |
| signoff on `bias` (DRC, LVS and extraction of the block; on the extracted netlist the mirror and stage benches over 40 samples each, the output currents and stage benches at 27 points, start-up at twelve; the three layout faults, each rebuilt in a copy and checked) | 92.8 s |
| whole run | 430 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs, its layout and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
