# Solver settings

We choose gmin per corner as the lowest candidate at which every state of every cell passes its screen (the screen rule). Each corner below also lists the candidates at which every observation converged, which is the plan's rule, and what that rule would take. reltol, vntol and abstol are the loosest values whose booked state figures move by less than 0.5% when each is tightened tenfold at ss_n40C_1v60 and ss_n40C_1v28, each observation compared on its own, and abstol is held three decades below the smallest resolved pin current. A current that moves by no more than the screening floor (1e-21 A) counts as unmoved. `make study` fails when utdrip.toml holds any setting looser (larger) than the chosen one, on whatever cells the run took; a tighter one stands.

The chosen settings apply to every cell in every stage. This run took the study sample alone. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. A corner takes the cells of the libraries characterised there, less the cells it leaves out.

gmin is studied at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95, ss_n40C_1v28, tt_150C_1v80, ss_150C_1v60, ff_150C_1v95. The other 12 corners hold 1e-18 S without a study of their own; the states stage's screen judges convergence there, and its run at ten times gmin marks every share that gmin moves.

Made by `make study` (`utdrip study`) on 2026-12-21; the decks and logs are under build/run/study.

## gmin

Converged observations out of all observations of each state, and the total leakage (pW, median of the converged observations).

### tt_025C_1v80

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 0.1159 | 5/5, 0.1101 | 5/5, 0.1095 | 5/5, 0.1094 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 8.131 | 5/5, 8.122 | 5/5, 8.121 | 5/5, 8.121 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 11.05 | 5/5, 11.03 | 5/5, 11.03 | 5/5, 11.03 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4/5, 11.02 | 4/5, 11.01 | 5/5, 11.01 | 4/5, 11.01 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 4.37 | 5/5, 4.344 | 5/5, 4.341 | 5/5, 4.341 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 3.236 | 5/5, 3.21 | 4/5, 3.208 | 4/5, 3.208 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 2.827 | 5/5, 2.818 | 5/5, 2.817 | 5/5, 2.817 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 0.3623 | 5/5, 0.3544 | 5/5, 0.3535 | 4/5, 0.3534 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 4.264 | 5/5, 4.258 | 5/5, 4.257 | 5/5, 4.257 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 4.261 | 5/5, 4.255 | 5/5, 4.254 | 5/5, 4.254 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 54.64 | 5/5, 54.57 | 5/5, 54.56 | 5/5, 54.56 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 54.61 | 4/5, 54.54 | 5/5, 54.53 | 4/5, 54.53 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 16.14 | 5/5, 16.05 | 5/5, 16.04 | 5/5, 16.04 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4/5, 46.83 | 5/5, 46.74 | 5/5, 46.74 | 5/5, 46.74 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5/5, 8.112 | 5/5, 8.09 | 5/5, 8.088 | 5/5, 8.087 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 4/5, 7.243 | 5/5, 7.222 | 4/5, 7.22 | 4/5, 7.22 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 8.1 | 5/5, 8.077 | 5/5, 8.075 | 5/5, 8.075 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5/5, 8.181 | 5/5, 8.158 | 5/5, 8.156 | 5/5, 8.156 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5/5, 7.241 | 5/5, 7.22 | 4/5, 7.218 | 4/5, 7.217 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5/5, 7.201 | 5/5, 7.18 | 5/5, 7.177 | 4/5, 7.177 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 5/5, 6.367 | 5/5, 6.343 | 5/5, 6.341 | 5/5, 6.341 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 9.019 | 5/5, 8.996 | 5/5, 8.994 | 5/5, 8.993 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 5/5, 6.367 | 5/5, 6.343 | 5/5, 6.341 | 5/5, 6.341 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 5/5, 9.019 | 5/5, 8.996 | 5/5, 8.994 | 5/5, 8.993 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5/5, 2.769 | 5/5, 2.764 | 5/5, 2.763 | 5/5, 2.763 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 4/5, 2.762 | 4/5, 2.757 | 4/5, 2.756 | 4/5, 2.756 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 5/5, 4.47 | 5/5, 4.462 | 5/5, 4.461 | 5/5, 4.461 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 5/5, 4.187 | 5/5, 4.179 | 4/5, 4.178 | 4/5, 4.178 |
| lpflow_clkbufkapwr_1 | A=0 | 5/5, 2.757 | 5/5, 2.751 | 5/5, 2.75 | 5/5, 2.75 |
| lpflow_clkbufkapwr_1 | A=1 | 5/5, 2.757 | 5/5, 2.751 | 5/5, 2.75 | 5/5, 2.75 |
| lpflow_bleeder_1 | SHORT=0 | 5/5, 0.006368 | 5/5, 0.003073 | 5/5, 0.002741 | 5/5, 0.002708 |
| lpflow_bleeder_1 | SHORT=1 | 5/5, 9.463e+07 | 5/5, 9.463e+07 | 5/5, 9.463e+07 | 5/5, 9.463e+07 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_isobufsrc_1 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_isobufsrc_1 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

### ss_n40C_1v60

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 0.005121 | 5/5, 0.0005126 | 5/5, 5.18e-05 | 4/5, 5.722e-06 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 1.239 | 5/5, 1.232 | 5/5, 1.231 | 4/5, 1.231 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 4/5, 1.654 | 4/5, 1.643 | 4/5, 1.642 | 4/5, 1.642 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4/5, 1.654 | 3/5, 1.643 | 4/5, 1.642 | 3/5, 1.642 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 0.4341 | 5/5, 0.4134 | 4/5, 0.4113 | 4/5, 0.4111 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 0.439 | 3/5, 0.4166 | 3/5, 0.4145 | 4/5, 0.4143 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 0.4181 | 4/5, 0.4111 | 4/5, 0.4105 | 4/5, 0.4104 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 0.009301 | 3/5, 0.002124 | 3/5, 0.001436 | 4/5, 0.001368 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 0.9548 | 4/5, 0.9502 | 4/5, 0.9497 | 4/5, 0.9497 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 0.9548 | 5/5, 0.9502 | 4/5, 0.9497 | 4/5, 0.9497 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 4/5, 8.272 | 4/5, 8.214 | 4/5, 8.208 | 4/5, 8.208 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 4/5, 8.272 | 4/5, 8.214 | 3/5, 8.208 | 4/5, 8.208 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 2.127 | 4/5, 2.06 | 4/5, 2.053 | 4/5, 2.053 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4/5, 7.056 | 4/5, 6.988 | 4/5, 6.981 | 4/5, 6.98 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5/5, 1.497 | 5/5, 1.48 | 5/5, 1.478 | 5/5, 1.478 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 5/5, 1.626 | 4/5, 1.61 | 5/5, 1.608 | 4/5, 1.608 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 1.497 | 5/5, 1.48 | 5/5, 1.478 | 5/5, 1.478 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5/5, 1.497 | 5/5, 1.48 | 4/5, 1.478 | 5/5, 1.478 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5/5, 1.626 | 5/5, 1.61 | 5/5, 1.608 | 5/5, 1.608 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5/5, 1.626 | 4/5, 1.609 | 5/5, 1.608 | 5/5, 1.608 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 4/5, 0.991 | 4/5, 0.9726 | 4/5, 0.9707 | 4/5, 0.9706 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 1.401 | 4/5, 1.383 | 4/5, 1.381 | 4/5, 1.381 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 4/5, 0.991 | 4/5, 0.9726 | 4/5, 0.9707 | 4/5, 0.9706 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 5/5, 1.401 | 4/5, 1.383 | 4/5, 1.381 | 4/5, 1.381 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5/5, 0.4155 | 4/5, 0.4109 | 4/5, 0.4104 | 4/5, 0.4104 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 4/5, 0.4155 | 4/5, 0.4109 | 3/5, 0.4104 | 3/5, 0.4104 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 5/5, 0.9575 | 5/5, 0.9505 | 4/5, 0.9499 | 4/5, 0.9498 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 5/5, 0.9585 | 4/5, 0.9514 | 4/5, 0.9507 | 4/5, 0.9506 |
| lpflow_clkbufkapwr_1 | A=0 | 5/5, 0.4902 | 4/5, 0.4856 | 4/5, 0.4851 | 4/5, 0.4851 |
| lpflow_clkbufkapwr_1 | A=1 | 5/5, 0.4902 | 5/5, 0.4856 | 4/5, 0.4851 | 4/5, 0.4851 |
| lpflow_bleeder_1 | SHORT=0 | 5/5, 0.002564 | 5/5, 0.0002589 | 5/5, 2.676e-05 | 5/5, 2.924e-06 |
| lpflow_bleeder_1 | SHORT=1 | 5/5, 3.777e+07 | 5/5, 3.777e+07 | 5/5, 3.777e+07 | 5/5, 3.777e+07 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_isobufsrc_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_lsbuf_lh_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_clkbufkapwr_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 op (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrc_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrc_4 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_clkbufkapwr_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_clkbufkapwr_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=0 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_isobufsrc_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- and 45 more

### ff_100C_1v95

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 101.4 | 5/5, 101.4 | 5/5, 101.4 | 5/5, 101.4 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 1431 | 5/5, 1431 | 5/5, 1431 | 5/5, 1431 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 1982 | 5/5, 1982 | 5/5, 1982 | 5/5, 1982 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 5/5, 184.2 | 5/5, 184.2 | 5/5, 184.2 | 5/5, 184.2 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 1589 | 5/5, 1588 | 5/5, 1588 | 5/5, 1588 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 580.5 | 5/5, 580.5 | 5/5, 580.5 | 5/5, 580.5 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 148.6 | 5/5, 148.6 | 5/5, 148.6 | 5/5, 148.6 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 170.7 | 5/5, 170.7 | 5/5, 170.7 | 5/5, 170.7 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 105.1 | 5/5, 105.1 | 5/5, 105.1 | 5/5, 105.1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 9803 | 5/5, 9803 | 5/5, 9803 | 5/5, 9803 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 8005 | 5/5, 8005 | 5/5, 8005 | 5/5, 8005 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 3803 | 5/5, 3803 | 5/5, 3803 | 5/5, 3803 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5/5, 9410 | 5/5, 9410 | 5/5, 9410 | 5/5, 9410 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5/5, 1391 | 5/5, 1391 | 5/5, 1391 | 5/5, 1391 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 4/5, 543.8 | 5/5, 543.8 | 5/5, 543.8 | 4/5, 543.8 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 1247 | 5/5, 1247 | 5/5, 1247 | 5/5, 1247 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5/5, 1636 | 5/5, 1636 | 5/5, 1636 | 5/5, 1636 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 4/5, 480.9 | 4/5, 480.9 | 4/5, 480.9 | 5/5, 480.9 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5/5, 572.8 | 5/5, 572.8 | 4/5, 572.8 | 4/5, 572.8 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 1514 | 5/5, 1514 | 5/5, 1514 | 5/5, 1514 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 | 5/5, 1087 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 5/5, 1514 | 5/5, 1514 | 5/5, 1514 | 5/5, 1514 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5/5, 530.7 | 5/5, 530.7 | 5/5, 530.7 | 5/5, 530.7 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 5/5, 79.76 | 5/5, 79.75 | 5/5, 79.75 | 5/5, 79.75 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 5/5, 245 | 5/5, 245 | 5/5, 245 | 5/5, 245 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 5/5, 371.6 | 5/5, 371.6 | 5/5, 371.6 | 5/5, 371.6 |
| lpflow_clkbufkapwr_1 | A=0 | 5/5, 363.5 | 5/5, 363.5 | 5/5, 363.5 | 5/5, 363.5 |
| lpflow_clkbufkapwr_1 | A=1 | 5/5, 363.5 | 5/5, 363.5 | 5/5, 363.5 | 5/5, 363.5 |
| lpflow_bleeder_1 | SHORT=0 | 5/5, 6.906 | 5/5, 6.902 | 5/5, 6.902 | 5/5, 6.902 |
| lpflow_bleeder_1 | SHORT=1 | 5/5, 1.571e+08 | 5/5, 1.571e+08 | 5/5, 1.571e+08 | 5/5, 1.571e+08 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

### ss_n40C_1v28

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 0.003277 | 5/5, 0.000328 | 5/5, 3.31e-05 | 4/5, 3.607e-06 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 0.04518 | 5/5, 0.04076 | 4/5, 0.04032 | 4/5, 0.04027 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 0.06193 | 4/5, 0.05455 | 4/5, 0.05382 | 4/5, 0.05374 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4/5, 0.06193 | 3/5, 0.05455 | 4/5, 0.05382 | 3/5, 0.05374 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 0.02853 | 4/5, 0.01526 | 4/5, 0.01393 | 4/5, 0.0138 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 0.02945 | 3/5, 0.0151 | 4/5, 0.01363 | 4/5, 0.01349 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 0.01834 | 4/5, 0.01391 | 4/5, 0.01347 | 4/5, 0.01343 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 0.005263 | 4/5, 0.0005819 | 3/5, 0.0001095 | 4/5, 6.501e-05 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 0.03438 | 4/5, 0.03143 | 4/5, 0.03114 | 4/5, 0.03111 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 0.03438 | 4/5, 0.03143 | 4/5, 0.03114 | 4/5, 0.03111 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 0.3095 | 4/5, 0.2726 | 4/5, 0.2689 | 4/5, 0.2685 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 0.3095 | 3/5, 0.2726 | 4/5, 0.2689 | 3/5, 0.2685 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 0.115 | 4/5, 0.07223 | 3/5, 0.06795 | 4/5, 0.06752 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4/5, 0.2771 | 4/5, 0.2331 | 4/5, 0.2287 | 4/5, 0.2283 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 4/5, 0.04506 | 4/5, 0.03327 | 4/5, 0.03209 | 4/5, 0.03197 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 4/5, 0.05848 | 4/5, 0.04669 | 4/5, 0.04551 | 4/5, 0.04539 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 4/5, 0.04506 | 4/5, 0.03327 | 4/5, 0.03209 | 4/5, 0.03197 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 4/5, 0.05848 | 4/5, 0.04669 | 4/5, 0.04551 | 4/5, 0.04539 |
| lpflow_clkbufkapwr_1 | A=0 | 5/5, 0.01915 | 4/5, 0.0162 | 4/5, 0.01591 | 4/5, 0.01588 |
| lpflow_clkbufkapwr_1 | A=1 | 5/5, 0.01915 | 4/5, 0.0162 | 4/5, 0.01591 | 4/5, 0.01588 |
| lpflow_bleeder_1 | SHORT=0 | 5/5, 0.001641 | 5/5, 0.0001657 | 5/5, 1.72e-05 | 5/5, 1.91e-06 |
| lpflow_bleeder_1 | SHORT=1 | 5/5, 9.935e+06 | 5/5, 9.935e+06 | 5/5, 9.935e+06 | 5/5, 9.935e+06 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_lsbuf_lh_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-15 S: lpflow_lsbuf_lh_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_clkbufkapwr_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_clkbufkapwr_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_inputiso1p_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrc_4 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrc_4 A=1 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_isobufsrckapwr_16 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_hl_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_isowell_tap_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-16 S: lpflow_lsbuf_lh_isowell_tap_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_clkbufkapwr_1 A=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_clkbufkapwr_1 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_clkinvkapwr_2 A=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=0 SLEEP=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputiso1p_1 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_inputiso1p_1 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_isobufsrc_4 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_isobufsrc_4 A=0 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_isobufsrc_4 A=1 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_isobufsrc_4 A=1 SLEEP=1 op_src (Warning: source stepping failed; Error: The operating point )
- 1e-17 S: lpflow_isobufsrckapwr_16 A=0 SLEEP=0 op_src (Warning: source stepping failed; Error: The operating point )
- and 30 more

### tt_150C_1v80

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 146.5 | 5/5, 146.5 | 5/5, 146.5 | 5/5, 146.5 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 1030 | 5/5, 1030 | 5/5, 1030 | 5/5, 1030 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 1435 | 5/5, 1435 | 5/5, 1435 | 5/5, 1435 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 5/5, 696 | 5/5, 696 | 5/5, 696 | 5/5, 696 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 1580 | 5/5, 1580 | 5/5, 1580 | 5/5, 1580 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 1798 | 5/5, 1798 | 5/5, 1798 | 5/5, 1798 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 571.8 | 5/5, 571.8 | 5/5, 571.8 | 5/5, 571.8 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 370.7 | 5/5, 370.7 | 5/5, 370.7 | 5/5, 370.7 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 347.5 | 5/5, 347.5 | 5/5, 347.5 | 5/5, 347.5 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 315.9 | 5/5, 315.8 | 5/5, 315.8 | 5/5, 315.8 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 6652 | 5/5, 6652 | 5/5, 6652 | 5/5, 6652 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 5913 | 5/5, 5913 | 5/5, 5913 | 5/5, 5913 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 3983 | 5/5, 3983 | 5/5, 3983 | 5/5, 3983 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5/5, 7015 | 5/5, 7015 | 5/5, 7015 | 5/5, 7015 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 4/5, 1408 | 4/5, 1408 | 4/5, 1408 | 4/5, 1408 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 4/5, 1026 | 4/5, 1026 | 4/5, 1026 | 5/5, 1026 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 1408 | 5/5, 1408 | 5/5, 1408 | 5/5, 1408 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 4/5, 1442 | 4/5, 1442 | 4/5, 1442 | 4/5, 1442 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5/5, 1007 | 4/5, 1007 | 4/5, 1007 | 5/5, 1007 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5/5, 1148 | 4/5, 1148 | 4/5, 1148 | 4/5, 1148 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 5/5, 1671 | 5/5, 1671 | 5/5, 1671 | 5/5, 1671 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 1976 | 5/5, 1976 | 5/5, 1976 | 5/5, 1976 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-15 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-15 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-16 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-16 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-17 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=0 settle_high (stored level lost: Q at 0.7758 V, expected 0 V)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

### ss_150C_1v60

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 48.35 | 5/5, 48.34 | 5/5, 48.34 | 5/5, 48.34 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 230.9 | 5/5, 230.9 | 5/5, 230.9 | 5/5, 230.9 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 299.2 | 5/5, 299.2 | 5/5, 299.2 | 5/5, 299.2 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 5/5, 278 | 5/5, 278 | 5/5, 278 | 5/5, 278 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 662.8 | 5/5, 662.8 | 5/5, 662.8 | 5/5, 662.8 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 662.1 | 5/5, 662.1 | 5/5, 662.1 | 5/5, 662.1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 198.3 | 5/5, 198.3 | 5/5, 198.3 | 5/5, 198.3 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 222 | 5/5, 222 | 5/5, 222 | 5/5, 222 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 191.5 | 5/5, 191.5 | 5/5, 191.5 | 5/5, 191.5 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 191.2 | 5/5, 191.2 | 5/5, 191.2 | 5/5, 191.2 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 1123 | 5/5, 1123 | 5/5, 1123 | 5/5, 1123 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 1102 | 5/5, 1102 | 5/5, 1102 | 5/5, 1102 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 1231 | 5/5, 1231 | 5/5, 1231 | 5/5, 1231 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5/5, 1486 | 5/5, 1486 | 5/5, 1486 | 5/5, 1486 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5/5, 540.7 | 5/5, 540.7 | 5/5, 540.7 | 5/5, 540.7 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 5/5, 488.7 | 5/5, 488.7 | 4/5, 488.7 | 5/5, 488.7 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 549.6 | 5/5, 549.6 | 5/5, 549.6 | 5/5, 549.6 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5/5, 541.2 | 5/5, 541.2 | 5/5, 541.2 | 5/5, 541.2 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5/5, 488.6 | 5/5, 488.6 | 5/5, 488.6 | 5/5, 488.6 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 4/5, 516 | 4/5, 516 | 5/5, 516 | 4/5, 516 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 5/5, 692.2 | 5/5, 692.2 | 5/5, 692.2 | 5/5, 692.2 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 776.2 | 5/5, 776.1 | 5/5, 776.1 | 5/5, 776.1 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

### ff_150C_1v95

| cell | state | 1e-15 S | 1e-16 S | 1e-17 S | 1e-18 S |
| --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5/5, 754.6 | 5/5, 754.6 | 5/5, 754.6 | 5/5, 754.6 |
| lpflow_clkinvkapwr_2 | A=1 | 5/5, 2.673e+04 | 5/5, 2.673e+04 | 5/5, 2.673e+04 | 5/5, 2.673e+04 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5/5, 3.604e+04 | 5/5, 3.604e+04 | 5/5, 3.604e+04 | 5/5, 3.604e+04 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 5/5, 2635 | 5/5, 2635 | 5/5, 2635 | 5/5, 2635 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 5/5, 1.306e+04 | 5/5, 1.306e+04 | 5/5, 1.306e+04 | 5/5, 1.306e+04 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 5/5, 3.137e+04 | 5/5, 3.137e+04 | 5/5, 3.137e+04 | 5/5, 3.137e+04 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5/5, 9753 | 5/5, 9753 | 5/5, 9753 | 5/5, 9753 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 5/5, 1715 | 5/5, 1715 | 5/5, 1715 | 5/5, 1715 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 5/5, 1884 | 5/5, 1884 | 5/5, 1884 | 5/5, 1884 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 5/5, 960.3 | 5/5, 960.3 | 5/5, 960.3 | 5/5, 960.3 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5/5, 1.795e+05 | 5/5, 1.795e+05 | 5/5, 1.795e+05 | 5/5, 1.795e+05 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5/5, 1.461e+05 | 5/5, 1.461e+05 | 5/5, 1.461e+05 | 5/5, 1.461e+05 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5/5, 5.458e+04 | 5/5, 5.458e+04 | 5/5, 5.458e+04 | 5/5, 5.458e+04 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5/5, 1.748e+05 | 5/5, 1.748e+05 | 5/5, 1.748e+05 | 5/5, 1.748e+05 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5/5, 2.244e+04 | 5/5, 2.244e+04 | 5/5, 2.244e+04 | 5/5, 2.244e+04 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 5/5, 6628 | 5/5, 6628 | 4/5, 6628 | 5/5, 6628 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5/5, 2.167e+04 | 5/5, 2.167e+04 | 5/5, 2.167e+04 | 5/5, 2.167e+04 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5/5, 2.379e+04 | 5/5, 2.379e+04 | 5/5, 2.379e+04 | 5/5, 2.379e+04 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5/5, 5806 | 5/5, 5806 | 4/5, 5806 | 4/5, 5806 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 4/5, 7481 | 4/5, 7481 | 4/5, 7481 | 5/5, 7481 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 5/5, 1.463e+04 | 5/5, 1.463e+04 | 5/5, 1.463e+04 | 5/5, 1.463e+04 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5/5, 2.32e+04 | 5/5, 2.32e+04 | 5/5, 2.32e+04 | 5/5, 2.32e+04 |

- Every observation converged at: none.
- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S.
- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S.

Observations that did not converge:

- 1e-15 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-16 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-17 S: lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)
- 1e-18 S: lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1 settle_low (Warning: Dynamic gmin stepping failed; Warning: True gmin st)

## Tolerances

At ss_n40C_1v60 and ss_n40C_1v28, with the other two settings at their utdrip.toml values; each figure is the worst over those corners.

Each observation's booked figures (power per supply pin and total) are compared with the same observation in the run tightened tenfold. The raw pin currents are shown beside them: a pin that carries a few 1e-18 A while the well carries 1e-12 A can move by percent while no booked figure moves.

reltol is offered only at 0.0001 or tighter, ten times under the tightest agreement bound on these runs (well split 0.1%, observation range 2%), so 0.001 is not run.

| setting | value | worst move of a booked figure (%) | worst move of a raw pin current (%) | observations not converged in both |
| --- | --- | --- | --- | --- |
| reltol | 0.0001 | 0.1244 | 2.083 | 61 |
| reltol | 1e-05 | 0.05345 | 10.64 | 74 |
| vntol | 1e-06 | 0.01647 | 0.5677 | 49 |
| vntol | 1e-07 | 0 | 0 | 49 |
| vntol | 1e-08 | 0 | 0 | 49 |
| vntol | 1e-09 | 2.642e-06 | 2.642e-06 | 49 |
| abstol | 1e-18 | 0.01273 | 0.8285 | 49 |
| abstol | 1e-19 | 0.0166 | 2.845 | 50 |
| abstol | 1e-20 | 0.1244 | 2.212 | 51 |
| abstol | 1e-21 | 0.1086 | 1.475 | 50 |
| abstol | 1e-22 | 9.197e-05 | 9.969 | 54 |

- reltol: chosen 0.0001, utdrip.toml holds 0.0001.
- vntol: chosen 1e-06, utdrip.toml holds 1e-06.
- abstol: chosen 1e-19, utdrip.toml holds 1e-19.
- smallest resolved rail share: 8.55e-16 A, lpflow_inputiso1p_1 A=0 SLEEP=1 VPWR at ss_n40C_1v60.
