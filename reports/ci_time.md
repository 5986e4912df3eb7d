# CI time

Measured with `bash .ci/run` on a fresh clone of commit 7b1148d (six cells), HOME empty, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-20. The limit is 60 minutes on two cores.

| stage | seconds |
| --- | ---: |
| venv (pip install into .venv) | 79 |
| test (pytest, 336 tests) | 60 |
| netlists (`signoff extract`, kit SPICE) | 4 |
| models (FET-only model files) | 1 |
| monitor (whole library, three corners) | 24 |
| states (extracted) | 37 |
| loadcheck (whole section at ss) | 40 |
| lowsupply | 2 |
| plain (plain netlist study) | 34 |
| capacitance | 17 |
| study (gmin and tolerances) | 202 |
| compare | 58 |
| lib | 2 |
| libcheck | 2 |
| mapcheck | 1 |
| proof | 34 |
| gates | 1 |
| signoff run, five fault copies included | 161 |
| total | 759 |

## Model load

The states stage of the four cells at the three corners (five observations each, and the resolution run at ten times gmin), run with `utdrip states -j 2` under `taskset -c 2,3` on otherwise idle cores, on 2026-12-20, from the tree of commit 254dad1. `--whole-models` loads the kit's whole section instead of the generated file.

| model load | wall time (s) |
| --- | ---: |
| whole section of sky130.lib.spice | 92.2 |
| generated FET-only file | 16.0 |
| ratio | 5.8 |

The target is a ratio of at least 5. Before the settles read their last sweep point by a literal index the same pair of runs took 81.9 s and 19.8 s, a ratio of 4.1, because printing through `length()` cost isobufsrckapwr_16 2.8 s a session whatever the model load. In the CI run of commit 254dad1 the four-cell stage took 20 s; with six cells it takes 37 s (above).

## Device monitor

The monitor loads the whole combined library, as the specification asks, so its floor is one whole-library load per corner. `utdrip monitor -j 2 --budget` under `taskset -c 2,3` on otherwise idle cores, on 2026-12-20, ran the three corner sessions and then three bare loads (one op on one device) of the same library.

| run | wall time (s) | each session (s) |
| --- | ---: | --- |
| three monitor sessions | 20.8 | 9.6, 9.9, 10.4 |
| three bare whole-library loads | 18.8 | 9.6, 9.3, 9.5 |
| ratio | 1.11 | |

The target is a ratio of at most 1.5.
