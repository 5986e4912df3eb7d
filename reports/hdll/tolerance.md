# Solver settings

We choose gmin per corner as the lowest candidate at which every state of every cell passes its screen (the screen rule). Each corner below also lists the candidates at which every observation converged, which is the plan's rule, and what that rule would take. reltol, vntol and abstol are the loosest values whose booked state figures move by less than 0.5% when each is tightened tenfold at ss_n40C_1v44, each observation compared on its own, and abstol is held three decades below the smallest resolved pin current. A current that moves by no more than the screening floor (1e-21 A) counts as unmoved. `make study` fails when utdrip.toml holds any setting looser (larger) than the chosen one, on whatever cells the run took; a tighter one stands.

The chosen settings apply to every cell in every stage. This run took the study sample alone. CI runs the studies on the sample of utdrip-hdll.toml (3 of 9 cells): inputiso1p_1, isobufsrc_4, isobufsrc_1. `make all` runs them on every cell. A corner takes the cells of the libraries characterised there, less the cells it leaves out.

gmin is studied at every configured corner.

Made by `make study` (`utdrip study`) on 2026-12-21; the decks and logs are under build/run/study.

## gmin

Converged observations out of all observations of each state, and the total leakage (pW, median of the converged observations).

### tt_025C_1v80

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 5/5, 0.7139 | 5/5, 0.7052 | 5/5, 0.7043 | 5/5, 0.7042 |
| inputiso1p_1 | A=0 SLEEP=1 | 5/5, 0.3076 | 4/5, 0.2982 | 4/5, 0.2973 | 4/5, 0.2972 |
| inputiso1p_1 | A=1 SLEEP=0 | 5/5, 3.452 | 5/5, 3.446 | 5/5, 3.445 | 5/5, 3.445 |
| inputiso1p_1 | A=1 SLEEP=1 | 5/5, 3.451 | 5/5, 3.445 | 5/5, 3.445 | 5/5, 3.445 |
| isobufsrc_4 | A=0 SLEEP=0 | 5/5, 2.596 | 5/5, 2.581 | 5/5, 2.58 | 5/5, 2.579 |
| isobufsrc_4 | A=0 SLEEP=1 | 5/5, 2.593 | 4/5, 2.578 | 4/5, 2.576 | 5/5, 2.576 |
| isobufsrc_4 | A=1 SLEEP=0 | 5/5, 2.258 | 5/5, 2.231 | 5/5, 2.229 | 5/5, 2.229 |
| isobufsrc_4 | A=1 SLEEP=1 | 5/5, 0.7287 | 5/5, 0.6993 | 5/5, 0.6963 | 5/5, 0.696 |
| isobufsrc_1 | A=0 SLEEP=0 | 5/5, 0.6563 | 5/5, 0.6505 | 5/5, 0.6499 | 5/5, 0.6498 |
| isobufsrc_1 | A=0 SLEEP=1 | 5/5, 0.6554 | 5/5, 0.6495 | 4/5, 0.6489 | 5/5, 0.6488 |
| isobufsrc_1 | A=1 SLEEP=0 | 5/5, 3.658 | 5/5, 3.65 | 5/5, 3.649 | 5/5, 3.649 |
| isobufsrc_1 | A=1 SLEEP=1 | 5/5, 3.277 | 5/5, 3.267 | 5/5, 3.266 | 4/5, 3.266 |

- Every observation converged at: 1e-15 S.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.
- The convergence rule would take 1e-15 S, where isobufsrc_4 A=1 SLEEP=1 reads 1.047 times its value at 1e-18 S.

Observations that did not converge:

- 1e-16 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: isobufsrc_1 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

### ss_n40C_1v44

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 5/5, 0.01638 | 4/5, 0.01078 | 4/5, 0.01022 | 4/5, 0.01016 |
| inputiso1p_1 | A=0 SLEEP=1 | 4/5, 0.006794 | 3/5, 0.0008402 | 4/5, 0.0002659 | 3/5, 0.0002109 |
| inputiso1p_1 | A=1 SLEEP=0 | 5/5, 0.1596 | 4/5, 0.1559 | 4/5, 0.1555 | 4/5, 0.1555 |
| inputiso1p_1 | A=1 SLEEP=1 | 5/5, 0.1596 | 5/5, 0.1559 | 4/5, 0.1555 | 4/5, 0.1555 |
| isobufsrc_4 | A=0 SLEEP=0 | 4/5, 0.05105 | 4/5, 0.04172 | 4/5, 0.04079 | 4/5, 0.0407 |
| isobufsrc_4 | A=0 SLEEP=1 | 5/5, 0.05105 | 3/5, 0.04172 | 3/5, 0.04079 | 3/5, 0.0407 |
| isobufsrc_4 | A=1 SLEEP=0 | 5/5, 0.02933 | 4/5, 0.01253 | 4/5, 0.01085 | 4/5, 0.01068 |
| isobufsrc_4 | A=1 SLEEP=1 | 4/5, 0.03085 | 3/5, 0.01232 | 3/5, 0.01044 | 3/5, 0.01026 |
| isobufsrc_1 | A=0 SLEEP=0 | 5/5, 0.0143 | 4/5, 0.01057 | 4/5, 0.0102 | 4/5, 0.01016 |
| isobufsrc_1 | A=0 SLEEP=1 | 5/5, 0.0143 | 3/5, 0.01057 | 4/5, 0.0102 | 4/5, 0.01016 |
| isobufsrc_1 | A=1 SLEEP=0 | 5/5, 0.1617 | 5/5, 0.1561 | 4/5, 0.1556 | 4/5, 0.1555 |
| isobufsrc_1 | A=1 SLEEP=1 | 5/5, 0.1621 | 3/5, 0.1561 | 3/5, 0.1555 | 3/5, 0.1554 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: isobufsrc_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_1 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_4 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: isobufsrc_4 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_4 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: inputiso1p_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_1 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_4 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: isobufsrc_4 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_4 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-18 S: inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-18 S: inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-18 S: inputiso1p_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-18 S: isobufsrc_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-18 S: isobufsrc_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- and 9 more

### ff_100C_1v95

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 5/5, 117.1 | 5/5, 117.1 | 5/5, 117.1 | 5/5, 117.1 |
| inputiso1p_1 | A=0 SLEEP=1 | 5/5, 93.37 | 5/5, 93.36 | 5/5, 93.36 | 5/5, 93.36 |
| inputiso1p_1 | A=1 SLEEP=0 | 5/5, 100.8 | 5/5, 100.8 | 5/5, 100.8 | 5/5, 100.8 |
| inputiso1p_1 | A=1 SLEEP=1 | 5/5, 92.16 | 5/5, 92.15 | 5/5, 92.15 | 5/5, 92.15 |
| isobufsrc_4 | A=0 SLEEP=0 | 5/5, 127.4 | 5/5, 127.4 | 5/5, 127.4 | 5/5, 127.4 |
| isobufsrc_4 | A=0 SLEEP=1 | 5/5, 105.4 | 5/5, 105.4 | 5/5, 105.4 | 5/5, 105.4 |
| isobufsrc_4 | A=1 SLEEP=0 | 5/5, 625.1 | 5/5, 625 | 5/5, 625 | 5/5, 625 |
| isobufsrc_4 | A=1 SLEEP=1 | 5/5, 59.77 | 5/5, 59.73 | 5/5, 59.73 | 5/5, 59.73 |
| isobufsrc_1 | A=0 SLEEP=0 | 5/5, 66.96 | 5/5, 66.96 | 5/5, 66.96 | 5/5, 66.96 |
| isobufsrc_1 | A=0 SLEEP=1 | 5/5, 60.84 | 5/5, 60.83 | 5/5, 60.83 | 5/5, 60.83 |
| isobufsrc_1 | A=1 SLEEP=0 | 5/5, 174.8 | 5/5, 174.8 | 5/5, 174.8 | 5/5, 174.8 |
| isobufsrc_1 | A=1 SLEEP=1 | 5/5, 34.72 | 5/5, 34.71 | 5/5, 34.71 | 5/5, 34.71 |

- Every observation converged at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

## Tolerances

At ss_n40C_1v44, with the other two settings at their utdrip.toml values; each figure is the worst over those corners.

Each observation's booked figures (power per supply pin and total) are compared with the same observation in the run tightened tenfold. The raw pin currents are shown beside them: a pin that carries a few 1e-18 A while the well carries 1e-12 A can move by percent while no booked figure moves.

reltol is offered only at 0.0001 or tighter, ten times under the tightest agreement bound on these runs (well split 0.1%, observation range 2%), so 0.001 is not run.

| setting | value | worst move of a booked figure (%) | worst move of a raw pin current (%) | observations not converged in both |
| --- | --- | --- | --- | --- |
| reltol | 0.0001 | 0.04212 | 0.04212 | 18 |
| reltol | 1e-05 | 0.03413 | 0.04649 | 19 |
| vntol | 1e-06 | 0 | 0 | 16 |
| vntol | 1e-07 | 0 | 0 | 16 |
| vntol | 1e-08 | 0 | 0 | 16 |
| vntol | 1e-09 | 0 | 0 | 16 |
| abstol | 1e-18 | 0.5693 | 0.8289 | 16 |
| abstol | 1e-19 | 0.05421 | 0.05397 | 16 |
| abstol | 1e-20 | 0.009467 | 0.01378 | 15 |
| abstol | 1e-21 | 0.03173 | 0.04608 | 15 |
| abstol | 1e-22 | 0 | 0 | 15 |

- reltol: chosen 0.0001, utdrip.toml holds 0.0001.
- vntol: chosen 1e-06, utdrip.toml holds 1e-06.
- abstol: chosen 1e-19, utdrip.toml holds 1e-19.
- smallest resolved rail share: 7.056e-15 A, isobufsrc_1 A=0 SLEEP=1 VPWR at ss_n40C_1v44.
