# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main, run with an empty HOME under `taskset -c 0,1` on 2026-12-23, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.0 s |
| sizing (the device table at three corners, the sizes file, and the sized amplifier at three corners) | 7.8 s |
| layouts (Magic, eight primitive cells) | 0.4 s |
| netlists | 0.0 s |
| unit tests, of which 19.4 s for the gate resistance over the fixed list of geometries, 3.3 s for the RF instances and 0.4 s for the sizing against ngspice | 23.5 s |
| signoff on `primitives` (DRC, LVS, extraction and the stage-1 bench at three corners) | 10.1 s |
| signoff on `lna` (no layout yet) | 0.5 s |
| signoff on `bias` (no layout yet) | 0.5 s |
| whole run | 43 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
