# CI time

Measured with `bash .ci/run` on a fresh clone of commit 8a3a52f (six cells at six corners, the two hdll twins at three), HOME empty, the shared folder beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-20. The limit is 60 minutes on two cores.

| stage | seconds |
| --- | ---: |
| venv (pip install into .venv) | 47 |
| test (pytest, 497 tests) | 92 |
| netlists (`signoff extract`, kit SPICE) | 4 |
| models (FET-only model files) | 1 |
| monitor (whole library, six corners) | 27 |
| states (extracted, six corners) | 43 |
| loadcheck (whole section at ss) | 26 |
| lowsupply | 2 |
| plain (plain netlist study, three shipped corners) | 20 |
| capacitance | 21 |
| study (gmin at six corners, tolerances) | 181 |
| temperature (three processes, -40 to 175 C) | 39 |
| compare (with the kit disagreement study) | 37 |
| lib | 1 |
| libcheck | 2 |
| mapcheck | 3 |
| proof (six corners, a reference session for each cell of each vector) | 43 |
| gates | 1 |
| hdll (every stage of the twins at three corners) | 131 |
| signoff run signoff/lpflow.toml, six fault copies included | 162 |
| signoff run signoff/lpflow-hot.toml | 18 |
| signoff run signoff/lpflow-hdll.toml, one fault copy | 21 |
| total | 922 |

The six-cell flow at three corners took 759 s in the run of commit 7b1148d. The 150 C corners, the temperature study and the hdll twins add 163 s to that, most of it the hdll stage (131 s) and the temperature study (39 s).

## Model load

The states stage of the four cells at the three corners (five observations each, and the resolution run at ten times gmin), run with `utdrip states -j 2` under `taskset -c 2,3` on otherwise idle cores, on 2026-12-20, from the tree of commit 254dad1. `--whole-models` loads the kit's whole section instead of the generated file.

| model load | wall time (s) |
| --- | ---: |
| whole section of sky130.lib.spice | 92.2 |
| generated FET-only file | 16.0 |
| ratio | 5.8 |

The target is a ratio of at least 5. Before the settles read their last sweep point by a literal index the same pair of runs took 81.9 s and 19.8 s, a ratio of 4.1, because printing through `length()` cost isobufsrckapwr_16 2.8 s a session whatever the model load. In the CI run of commit 254dad1 the four-cell stage took 20 s; with six cells it takes 37 s (above).

## Device monitor

The monitor loads the whole combined library, as the specification asks, so its floor is one whole-library load per corner. `utdrip monitor -j 2 --budget` under `taskset -c 2,3` on cores that the CI run above left free, on 2026-12-20, ran the six corner sessions and then six bare loads (one op on one device) of the same library.

| run | wall time (s) |
| --- | ---: |
| six monitor sessions | 22.7 |
| six bare whole-library loads | 20.9 |
| ratio | 1.09 |

The target is a ratio of at most 1.5.

## Solver tolerance

The states stage of the six cells at the six corners (`utdrip states -j 2`), run as a whole process three times each after one warm-up, the two alternating, pinned to cores 0 and 1 of an otherwise idle machine, on 2026-12-20. Before is commit 01e81b6 with the lock of 85dd53f (reltol 1e-3, ngspice's default itl1 and itl2); after is the tree of this change (reltol 1e-4, itl1 500, itl2 2000). Figures are medians.

| run | wall (s) | user CPU (s) |
| --- | ---: | ---: |
| before, reltol 1e-3 | 44.5 | 71.0 |
| after, reltol 1e-4 | 157.5 | 296.4 |
| after / before, median over the run pairs | 3.58 | 4.18 |

The cost is in settles that fail. A release step that does not converge falls back to gmin and source stepping, each step of which may now take 2000 iterations instead of 100. At tt the session of inputisolatch_1, whose three held-low settles fail, took 81.6 s in a run on seven workers against 5.5 s before. Every state passes as before, and the written figures moved by at most 0.0048% (0.0032% for the hdll twins).

The other stages that run the states decks grew the same way. Wall times of `make all` on seven workers, against the same stages of the run before the change on six:

| stage | before (s) | after (s) |
| --- | ---: | ---: |
| states | 15.9 | 82.1 |
| study | 65.0 | 337.5 |
| temperature (itl2 10000) | 16.8 | 173.4 to 222.9 |
| hdll states | 1.6 | 24.9 |
| hdll study | 16.9 | 131.8 |
| hdll temperature | 11.5 | 184.1 |
