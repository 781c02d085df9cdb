# CI time

CI runs `.ci/run`, which calls `make test`. Each stage prints its own time, and `.ci/run` repeats the list at the end. The table below is from `.ci/run` on a clean clone of main, run with an empty HOME under `taskset -c 0,1` on 2026-12-23, so that two cores were used.

| Stage | Time |
|---|---|
| setup | 0.0 s |
| layouts (Magic, eight primitive cells) | 0.4 s |
| netlists | 0.0 s |
| unit tests, of which 16.7 s for the gate resistance over the fixed list of geometries and 3.1 s for the RF instances | 20.0 s |
| signoff on `primitives` (DRC, LVS, extraction and the stage-1 bench at three corners) | 12.7 s |
| signoff on `lna` (no layout yet) | 0.8 s |
| signoff on `bias` (no layout yet) | 0.8 s |
| whole run | 35 s |

The budget is 50 minutes on two cores. The LNA benches, its two-tone runs and its faults are not built yet and will take most of it, so this table must be rebuilt from timed runs whenever a block or bench is added.
