# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main, run with an empty HOME under `taskset -c 0,1` on 2026-12-24, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.0 s |
| sizing (the device table at three corners, with each device of every candidate on its own through its `.noise` runs, the sizes file, and the sized amplifier at three corners) | 13.5 s |
| layouts (Magic, eight primitive cells and four coil cells, with the coils written as GDS and the transformer's gap bisected) | 2.1 s |
| netlists | 1.8 s |
| models (the two inductor model libraries, compared with the committed ones) | 0.0 s |
| extract (the kit's LVS deck on each of the four coil cells) | 12.1 s |
| unit tests, of which 16.6 s for the coil extraction (three transformers drawn in Magic and run through the kit's deck), 15.6 s for the gate resistance over the fixed list of geometries, 6.0 s for the transformers, 3.7 s for the noise parameters over the fixed list of device points, 3.0 s for the RF instances and 2.1 s for the mutual inductance | 49.9 s |
| signoff on `primitives` (DRC, LVS, extraction of twelve cells and the stage-1 bench at three corners) | 19.0 s |
| signoff on `coupling` (the transformer and its coupling bench at three corners) | 11.6 s |
| signoff on `lna` (no layout yet) | 0.4 s |
| signoff on `bias` (no layout yet) | 0.5 s |
| whole run | 111 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
