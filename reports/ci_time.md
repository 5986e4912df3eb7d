# CI time

Measured with `bash .ci/run` on a fresh clone of commit 475e817, HOME empty, pinned to two cores (`taskset -c 0,1`, so `nproc` gave 2), on 2026-12-19. The limit is 60 minutes on two cores.

| stage | seconds |
| --- | ---: |
| venv (pip install into .venv) | 48 |
| test (pytest, 168 tests) | 33 |
| netlists (`signoff extract`, kit SPICE) | 1 |
| states (extracted) | 27 |
| plain (plain netlist study) | 29 |
| capacitance | 22 |
| study (gmin and tolerances) | 194 |
| compare | 26 |
| lib | 1 |
| gates | 1 |
| signoff run | 4 |
| total | 386 |

The whole `signoff run` takes 4 s because no [[fault]] is listed yet; the five fault copies come with the proof.

## States benchmark

The states of both cells at the three corners, five observations each, with the resolution run at ten times gmin: nine ngspice sessions, each dominated by the 4 to 6 s model load.

| run | wall time on two cores (s) |
| --- | ---: |
| `utdrip states -j 2` under `taskset -c 4,5`, idle cores, twice | 27.7, 29.6 |
| the CI run above, state table line | 25.5 |
| the CI run above, plain netlist study | 28.3 |
| CI run on commit a8b4fce, state table line | 31.9 |
| CI run on commit a8b4fce, plain netlist study | 31.3 |

The target is 30 s. Four runs met it and the two on a8b4fce missed it by up to 1.9 s, so the stage sits at the target rather than under it. Nine sessions at 4 to 6 s of model load each leave no room on two cores; putting both cells of a corner in one session would, at the cost of one cell's convergence failures rejecting the other's observations.
