# CI time

## Every shipped corner

The whole section at the 16 corners the kit ships, the six named cells at the three 150 C corners and the nine hdll twins at their three corners, measured with `bash .ci/run` on fresh clones of main, HOME empty, the shared folder beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-21. The run of 2a94172 shared the machine with `make -k all` on cores 2 to 7, so its figures are upper bounds. The runs of b83553e and f818558 had the machine to themselves; beside the run of f818558 ran only a few seconds of reading files. f009ef0, the whole section at three corners, is the last run of before (section Before every corner). The limit is 45 minutes on two cores.

| stage | f009ef0 | 2a94172 | b83553e | f818558 |
| --- | ---: | ---: | ---: | ---: |
| venv | 46 | 69 | 55 | 78 |
| test | 155 | 197 | 146 | 131 |
| netlists | 12 | 19 | 16 | 20 |
| models | 1 | 3 | 3 | 3 |
| monitor | 30 | 166 | 123 | 136 |
| states | 97 | 788 | 629 | 615 |
| loadcheck | 35 | 62 | 65 | 32 |
| lowsupply | 1 | 3 | 3 | 2 |
| plain | 27 | 35 | 32 | 23 |
| capacitance | 35 | 275 | 221 | 172 |
| study | 305 | 558 | 386 |  |
| temperature | 176 | 183 | 214 |  |
| compare | 47 | 147 | 136 |  |
| lib | 2 | 8 | 8 | 13 |
| libcheck | 2 | 4 | 4 | 6 |
| mapcheck | 3 | 11 | 11 | 14 |
| proof | 146 | 171 | 194 |  |
| study and temperature together (`make -j2`) |  |  |  | 671 |
| compare and proof together (`make -j2`) |  |  |  | 342 |
| gates | 1 | 1 | 2 | 1 |
| hdll | 335 | 245 | 232 | 225 |
| signoff run signoff/lpflow.toml, six fault copies | 102 | 186 | 169 | 201 |
| signoff run signoff/lpflow-section.toml, two fault copies |  | 60 | 50 | 64 |
| signoff run signoff/lpflow-hot.toml | 16 | 18 | 17 | 27 |
| signoff run signoff/lpflow-hdll.toml, one fault copy | 21 | 32 | 26 | 40 |
| total | 1595 | 3241 | 2742 | 2816 |

The run of b83553e, 2,742 s, passed 45 minutes by 42 s. It and the commits after it cut cost in the stages, and drop no check, cell or corner:

- The study's runs at the configuration's own gmin and tolerances are the states stage's sessions, deck for deck, and the study reads their logs again instead of running them (b83553e).
- Every pool takes the cells that hold a level first and then the larger drives, so that the longest session, a latch or isobufsrc_16 release at a cold corner, does not start last and leave a core idle: states, capacitance, the solver study and the temperature study. The tt latch sweep alone takes 190 s of the temperature stage's 214 s (3dd853c).
- The tests run on both cores (pytest-xdist, 3dd853c).
- The kit reader cuts a kit file to its library header and the cells it grades before liberty-parser reads it (0.8 s against 13.7 s for the tt file), compare runs its corners in a process pool, and a `when` is parsed once (3dd853c).
- The study and the temperature study run side by side, and so do compare and the proof (`make -j2` in .ci/run, 9ed4fdd).

The run of f818558, 2,816 s, passes 45 minutes by 116 s. The pairs did not pay on two cores: study and temperature together took 671 s against 386 s and 214 s apart in the run of b83553e, and compare and proof together 342 s against 136 s and 194 s. f818558 also reads each released library in the proof, seven more OpenSTA runs, which were not timed apart. The budget of 45 minutes on two cores is not met.

Against f009ef0 most of the growth is in the per-corner stages, which now run at 19 corners where they ran at 6: states (97 s to 615 s), capacitance (35 s to 172 s), the monitor (30 s to 136 s) and the proof (146 s alone to 342 s beside compare, its reference now one session per cell and corner). The solver study adds ss_n40C_1v28 to its gmin and tolerance corners.

## Proof reference

The proof stage of the six corners built before the new ones, at JOBS=2 pinned to cores 0 and 1, before (one ngspice session per cell and vector, a22583c) and after (one session per cell and corner, with every state of ss_n40C_1v60 also solved alone), three counted runs of each after a warm-up, the two trees alternating and build/run/proof cleared before each run, timed as whole processes on 2026-12-21. Other flow runs of ours ran unpinned on the machine meanwhile, so the figures are upper bounds.

| proof stage | wall, median (s) | CPU, median (s) |
| --- | ---: | ---: |
| before, 204 sessions at tt and ff, 192 at ss, 36 at each 150 C corner | 213.9 | 360.2 |
| after, 34, 32 and 6 sessions, and 79 sessions of states alone at ss | 78.4 | 124.2 |
| after / before | 0.386 | 0.348 |

## make all

`make -k all JOBS=6` on a clean clone of f91eeb4, HOME empty, pinned to cores 2 to 7 beside the CI run of 2a94172, on 2026-12-21: 50 min 42 s. Its last line was `make: *** [Makefile:21: all] Error 2`: the hd solver study over every cell chose reltol 1e-5 and the hdll study abstol 1e-20, both tighter than utdrip.toml holds, and every other stage passed, signoff included (doc/method.md, section Solver settings; design review row A4).

## Before every corner

Measured with `bash .ci/run` on fresh clones, HOME empty, the shared folder beside the clone, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-20: commits 8a3a52f and 55217b8 (six cells at six corners, the two hdll twins at three) commit 7240660, which adds the two libraries per corner, the latch's fail-fast release and fault copies that prove one corner, and commit 0c26aa6, which adds the six level shifters at tt, ss and ff and runs the studies on a sample of seven cells. Commit befccc0 adds the seven isolation cells at tt, ss and ff, their seven hdll twins, and a resolution session per cell; its run shared the machine with solver studies pinned to cores 2 to 7. Commit 1874111 adds the nine KAPWR clock cells at tt, ss and ff with clkbufkapwr_1 in the sample; its run shared the machine with flow runs of the next family that were not pinned and took cores 0 and 1 at times, so its figures are upper bounds. Commit f009ef0 adds the six cells with no logic, which completes the section, and an eighth fault copy; beside it ran only the tool library's duplicate finder and a test file of one second. The runs of 7240660 and 0c26aa6 shared the machine with single-core timing runs on cores 5 to 7 and solver experiments on cores 2 to 4, and 0c26aa6 with other flow runs. The limit is 60 minutes on two cores.

| stage | 8a3a52f | 55217b8 | 7240660 | 0c26aa6 | befccc0 | 1874111 | f009ef0 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| venv (pip install into .venv) | 47 | 56 | 36 | 44 | 46 | 43 | 46 |
| test (pytest: 497, 525, 589, 627, 673, 702 and 766 tests, the last five counts with 3 listed misses) | 92 | 114 | 117 | 111 | 138 | 143 | 155 |
| netlists (`signoff extract`, kit SPICE) | 4 | 4 | 3 | 5 | 5 | 10 | 12 |
| models (FET-only model files) | 1 | 1 | 2 | 1 | 1 | 1 | 1 |
| monitor (whole library, six corners) | 27 | 28 | 28 | 24 | 19 | 22 | 30 |
| states (extracted, six corners) | 43 | 93 | 69 | 75 | 60 | 82 | 97 |
| loadcheck (whole section at ss) | 26 | 27 | 26 | 25 | 25 | 34 | 35 |
| lowsupply | 2 | 1 | 1 | 2 | 2 | 2 | 1 |
| plain (plain netlist study, three shipped corners) | 20 | 34 | 26 | 22 | 28 | 34 | 27 |
| capacitance | 21 | 21 | 19 | 18 | 37 | 47 | 35 |
| study (gmin at six corners, tolerances) | 181 | 526 | 246 | 251 | 281 | 353 | 305 |
| temperature (three processes, -40 to 175 C) | 39 | 205 | 165 | 151 | 179 | 144 | 176 |
| compare (with the kit disagreement study) | 37 | 40 | 43 | 31 | 46 | 58 | 47 |
| lib | 1 | 2 | 2 | 1 | 2 | 3 | 2 |
| libcheck | 2 | 1 | 2 | 1 | 1 | 2 | 2 |
| mapcheck | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| proof (six corners, a reference session for each cell of each vector) | 43 | 43 | 45 | 59 | 87 | 145 | 146 |
| gates | 1 | 1 | 1 | 1 | 1 | 0 | 1 |
| hdll (every stage of the twins at three corners) | 131 | 174 | 143 | 136 | 300 | 325 | 335 |
| signoff run signoff/lpflow.toml, six to eight fault copies included | 162 | 269 | 60 | 85 | 94 | 111 | 102 |
| signoff run signoff/lpflow-hot.toml | 18 | 19 | 16 | 18 | 19 | 19 | 16 |
| signoff run signoff/lpflow-hdll.toml, one fault copy | 21 | 27 | 18 | 22 | 24 | 26 | 21 |
| total | 922 | 1689 | 1071 | 1086 | 1398 | 1607 | 1595 |

The run of 55217b8 took 767 s longer than that of 8a3a52f, most of it in the study (345 s), the temperature study (166 s) and the signoff fault copies that rerun the states stage (107 s). Section Solver tolerance gives the cause. The run of 7240660 took 618 s less than that of 55217b8: the study 280 s less and the states 24 s less, because a failed release of the latch now stops at its point (section Latch sessions), and signoff on lpflow.toml 209 s less, because each fault copy reruns the states of only the cell and corner it damages and proves only the corner its item names.

The run of 0c26aa6 took 15 s more than that of 7240660 with twice the cells at tt, ss and ff. The per-cell stages grew (states +6 s, proof +14 s, signoff on lpflow.toml +25 s with a seventh fault and the section library at tt), and the studies, which now take the sample alone, stayed where they were.

The run of befccc0 took 312 s more than that of 0c26aa6, with 19 cells at tt, ss and ff where there were 12, and nine hdll twins where there were two. The hdll stage grew most (+164 s), its per-cell stages taking 4.5 times the cells and its studies a third twin. The states stage fell by 15 s with more cells, because each cell's resolution run at ten times gmin is now a session of its own; a session of every cell of a corner had cost ss 190 s of the stage on 8 cores (review row I2). The proof grew by 28 s, its reference now running each release twice (review row I4), capacitance by 19 s and compare by 15 s. The studies grew by 58 s with isobufsrc_1 in the sample.

The run of 1874111 took 209 s more than that of befccc0, with 28 cells at tt, ss and ff where there were 19. The proof grew most (+58 s), its nine new cells walked in six vectors at three corners, then the study (+72 s) with clkbufkapwr_1 in the sample, states (+22 s), compare (+12 s) and capacitance (+10 s). The temperature study fell by 35 s. Some of each difference is the load of the unpinned runs beside it.

The run of f009ef0 is the whole section: 34 hd cells at tt, ss and ff, the six named cells at the three 150 C corners and the nine hdll twins at three corners. It took 1,595 s, 27 minutes on two cores, 12 s less than the run of 1874111 beside other work. The states stage grew by 15 s with the six cells. The study fell by 48 s though the bleeder joined the sample, so most of the study's figure in the run of 1874111 was the load beside it. The projection below had put the whole section at 1,742 s.

## Projection to the whole section

With all 34 hd cells and the nine hdll twins, scaled stage by stage from the run of befccc0 (an estimate, not a timed run). The per-cell stages grow with the cell-corners they simulate, from 75 (nineteen cells at three corners and six at three) to 120 (34 at three and six at three), a factor of 1.6. The studies grow with the sample, from 8 to 10 cells (one cell of each family), a factor of 1.25, though the latch carries most of their time. The hdll stage holds every twin already. signoff on lpflow.toml is scaled by 1.5, for its liberty, logic and arcs checks of every cell, its fault copies' proofs of one corner staying as they are.

| stage | befccc0 (s) | factor | whole section (s) |
| --- | ---: | ---: | ---: |
| venv, test | 184 | about 1.1 | 202 |
| netlists, models, monitor | 25 | cells, about 1.3 | 33 |
| states, capacitance, compare, lib, libcheck, mapcheck, proof, gates | 237 | 1.6 | 379 |
| loadcheck, lowsupply, plain, study, temperature | 515 | 1.25 | 644 |
| hdll | 300 | 1 | 300 |
| signoff on lpflow.toml | 94 | 1.5 | 141 |
| signoff on lpflow-hot.toml and lpflow-hdll.toml | 43 | 1 | 43 |
| total | 1398 | | 1742 |

The projection is 29 minutes on two cores, under the 40-minute line, so the next family need not cut cost first. The projection from 0c26aa6 was 1,989 s; it is lower now because the hdll twins are all built and the resolution runs no longer grow with the square of the cells.

The six-cell flow at three corners took 759 s in the run of commit 7b1148d. The 150 C corners, the temperature study and the hdll twins add 163 s to that, most of it the hdll stage (131 s) and the temperature study (39 s).

## Latch sessions

Every ngspice session of inputisolatch_1 in the states, study and temperature stages, run one after another from the decks each tree wrote (the states and study decks of the `make all` runs of eeb1ef5 and of 7240660, the temperature decks of eeb1ef5 for both, since that stage's deck did not change), one ngspice thread, pinned to one core each, on 2026-12-20. The two trees alternate, and the ratio is taken run pair by run pair. Figures are whole-process medians. The states stage ran three counted pairs after one warm-up pair, the study and the temperature stage one pair each.

| stage | sessions | before (s) | after (s) | after / before |
| --- | ---: | ---: | ---: | ---: | ---: |
| states | 6 | 102.3 | 31.5 | 0.31 |
| study | 38 | 597.4 | 218.5 | 0.37 |
| temperature (same decks) | 10 | 173.7 | 137.8 | 0.79 |
| total | 54 | 873.4 | 387.8 | 0.44 | 1398 |

The goal was the latch's time cut by three times, and the cut is 2.3 times. The states and study sessions are cut by 3.3 and 2.7 times. The temperature decks are the same in both trees, so their pair measures only the machine's noise (cores 0 and 1 ran a CI clone meanwhile). Their sweeps still run ngspice's fallbacks, a transient op among them, at the first failing step of a held-low start, and switching the transient op off there would change which steps the study keeps, which we have not measured.

The command for each stage and tree was a loop over that stage's latch decks (`for deck in $(find TREE/STAGE -name '*.sp' | sort); do (cd $(dirname $deck) && ngspice -b -o run.log $(basename $deck)); done`), timed as a whole process.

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
| --- | ---: | ---: | ---: | ---: | ---: |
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
