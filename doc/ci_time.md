# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main at commit 9adba50, run with an empty HOME under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.1 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the sizes file, and the sized amplifier at three corners) | 14.6 s |
| layouts (Magic, fourteen primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected) | 7.6 s |
| checks (the own guard-ring check on eleven cells and the centroid check on three) | 0.3 s |
| netlists | 1.9 s |
| models (the two inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 14.8 s |
| unit tests, of which 48.5 s for the own checks (four copies of the project drawn in Magic, one clean and three with a planted patch), 26.4 s for the coil extraction, 17.7 s for the gate resistance over the fixed list of geometries, 8.0 s for the transformers, 7.1 s for the MIM generator, 6.9 s for the mirror over 40 seeds and 5.0 s for the noise parameters | 130.3 s |
| signoff on `primitives` (DRC, LVS, extraction of eighteen cells, the stage-1 bench at three corners and the mirror bench over 40 mismatch samples) | 25.8 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 11.9 s |
| signoff on `lna` (no layout yet) | 0.5 s |
| signoff on `bias` (no layout yet) | 0.5 s |
| whole run | 210 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
