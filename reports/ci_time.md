# CI time

Measured with `bash .ci/run` on a fresh clone of commit 254dad1 (four cells), HOME empty, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-20. The limit is 60 minutes on two cores.

| stage | seconds |
| --- | ---: |
| venv (pip install into .venv) | 73 |
| test (pytest, 278 tests) | 45 |
| netlists (`signoff extract`, kit SPICE) | 4 |
| models (FET-only model files) | 1 |
| states (extracted) | 20 |
| loadcheck (whole section at ss) | 29 |
| plain (plain netlist study) | 18 |
| capacitance | 13 |
| study (gmin and tolerances) | 144 |
| compare | 59 |
| lib | 2 |
| proof | 35 |
| gates | 1 |
| signoff run, two fault copies included | 45 |
| total | 489 |

## Model load

The states stage of the four cells at the three corners (five observations each, and the resolution run at ten times gmin), run with `utdrip states -j 2` under `taskset -c 2,3` on otherwise idle cores, on 2026-12-20, from the tree of commit 254dad1. `--whole-models` loads the kit's whole section instead of the generated file.

| model load | wall time (s) |
| --- | ---: |
| whole section of sky130.lib.spice | 92.2 |
| generated FET-only file | 16.0 |
| ratio | 5.8 |

The target is a ratio of at least 5. Before the settles read their last sweep point by a literal index the same pair of runs took 81.9 s and 19.8 s, a ratio of 4.1, because printing through `length()` cost isobufsrckapwr_16 2.8 s a session whatever the model load. In the CI run above the stage took 20 s.

## Device monitor

The monitor loads the whole combined library, as the specification asks, so its floor is one whole-library load per corner. `utdrip monitor -j 2 --budget` under `taskset -c 2,3` on otherwise idle cores, on 2026-12-20, ran the three corner sessions and then three bare loads (one op on one device) of the same library.

| run | wall time (s) | each session (s) |
| --- | ---: | --- |
| three monitor sessions | 20.8 | 9.6, 9.9, 10.4 |
| three bare whole-library loads | 18.8 | 9.6, 9.3, 9.5 |
| ratio | 1.11 | |

The target is a ratio of at most 1.5.
