# CI time

Measured with `bash .ci/run` on fresh clones of commit 8a3a52f and of commit 55217b8 (six cells at six corners, the two hdll twins at three), HOME empty, the shared folder beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-20. The second run shared the machine with a CI clone on cores 2 to 7 for its first 6 minutes. The limit is 60 minutes on two cores.

| stage | 8a3a52f | 55217b8 |
| --- | ---: | ---: |
| venv (pip install into .venv) | 47 | 56 |
| test (pytest, 497 and 525 tests) | 92 | 114 |
| netlists (`signoff extract`, kit SPICE) | 4 | 4 |
| models (FET-only model files) | 1 | 1 |
| monitor (whole library, six corners) | 27 | 28 |
| states (extracted, six corners) | 43 | 93 |
| loadcheck (whole section at ss) | 26 | 27 |
| lowsupply | 2 | 1 |
| plain (plain netlist study, three shipped corners) | 20 | 34 |
| capacitance | 21 | 21 |
| study (gmin at six corners, tolerances) | 181 | 526 |
| temperature (three processes, -40 to 175 C) | 39 | 205 |
| compare (with the kit disagreement study) | 37 | 40 |
| lib | 1 | 2 |
| libcheck | 2 | 1 |
| mapcheck | 3 | 3 |
| proof (six corners, a reference session for each cell of each vector) | 43 | 43 |
| gates | 1 | 1 |
| hdll (every stage of the twins at three corners) | 131 | 174 |
| signoff run signoff/lpflow.toml, six fault copies included | 162 | 269 |
| signoff run signoff/lpflow-hot.toml | 18 | 19 |
| signoff run signoff/lpflow-hdll.toml, one fault copy | 21 | 27 |
| total | 922 | 1689 |

The run of 55217b8 took 767 s longer than that of 8a3a52f, most of it in the study (345 s), the temperature study (166 s) and the signoff fault copies that rerun the states stage (107 s). Section Solver tolerance gives the cause.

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

The states stage of the six cells at the six corners (`utdrip states -j 2`), each tree run as a whole process three times after one warm-up, the two trees alternating, pinned to cores 0 and 1, on 2026-12-20. Before is commit 01e81b6 with the lock of 85dd53f (reltol 1e-3, ngspice's default itl1 and itl2). The first change, commit 965fa93, set reltol 1e-4 with itl1 500 and itl2 2000 in every deck; after is commit 55217b8, where only a deck that releases a stored level takes itl2 2000 and every other keeps 100. Each change was timed against before in a pair of its own, so before appears twice. Figures are medians. The second pair ran while cores 2 to 7 ran a CI clone.

| run | wall (s) | user CPU (s) | wall, after / before over the run pairs |
| --- | ---: | ---: | ---: |
| before (first pair) | 44.5 | 71.0 | |
| reltol 1e-4, itl2 2000 in every deck | 157.5 | 296.4 | 3.58 |
| before (second pair) | 41.5 | 68.2 | |
| after, reltol 1e-4, itl2 2000 in held releases only | 100.0 | 185.6 | 2.36 |

The cost is in settles that fail. A release step that does not converge falls back to gmin and source stepping, each step of which may take the full itl2. With itl2 2000 in every deck the failing held-low settles of the combinational cells grew as much as the latch's, and with itl2 100 back in those decks one observation is lost (op_src of clkinvkapwr_2 with A=1 at ss, which keeps 4 of 5). After, the latch's own sessions carry most of the increase: at tt its session, whose three held-low settles fail, took 59.4 s in the run on eight workers against 5.5 s before on six. Every state passes, and the written figures moved by at most 0.0048% (0.0032% for the hdll twins).

The other stages that run these decks, wall times of `make all` on eight workers after the change against six before:

| stage | before (s) | after (s) |
| --- | ---: | ---: |
| states | 15.9 | 59.8 |
| study | 65.0 | 192.6 |
| temperature (itl2 10000 in the latch's sweeps) | 16.8 | 123.3 |
| hdll states | 1.6 | 4.0 |
| hdll study | 16.9 | 18.3 |
| hdll temperature | 11.5 | 15.8 |
