# Proof at ss_n40C_1v60

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v60/char.lib |
| VPWR | build/proof/ss_n40C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v60/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v60/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v60/view_VPWRIN.lib |
| written named | build/lib/ss_n40C_1v60/utdrip_lpflow_ss_n40C_1v60.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the observations stop 15% apart, or only the two settles converge |

## Reference

| setting | value |
| --- | ---: |
| reltol | 0.0001 |
| vntol | 1e-06 |
| abstol | 1e-17 |
| itl1 | 20000 |
| itl2 | 2000 |
| hold_ohms | 1000 |
| release_steps | 16 |
| output_pct | 10 |
| kcl_pct | 0.5 |
| kcl_floor_A | 5e-16 |
| alone_corner | ss_n40C_1v60 |
| gmin | 1e-18 |

79 of the 79 states walked converged and held every output at its level, in one session for each of the 32 cells.
The largest difference between the device bulk currents and I(VPB) was 3e-21 A (I(VPB) 9.728e-15 A), and between the supply side and the ground side -5.4e-05 pW (ground side 3.777e+07 pW).

## One state per session

At this corner every walked state is also solved in a session of its own, the reference's form before it took one session per cell. Each reading of the two, the instance total and each rail, must agree within the reference's KCL bound, max(0.5% of the larger, 5e-16 A × VDD).

201 readings compared, 0 apart.
Every reading of the two agreed to the last printed digit.

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -4.46e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -8.026e-06 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.117e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -9.478e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.8208 | 0.8208 | 2.449e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.007969 | 0.007976 | -6.425e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.01587 | 0.01589 | -2.203e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.9497 | 0.9497 | 5.338e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | 3.083e-08 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.637e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4104 | -3.419e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.8208 | 0.8208 | -6.409e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 3.283 | 3.283 | -1.708e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 6.566 | 6.566 | -1.246e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.36 | 1.36 | 1.762e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -7.981e-07 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.236e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9498 | 6.215e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.95 | 0.95 | -9.231e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.8222 | 0.8222 | -1.13e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 1.644 | 1.644 | 1.974e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.9497 | 0.9497 | 5.732e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -3.004e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 1.104e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.971e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.9506 | 0.9506 | -8.163e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.9516 | 0.9516 | -4.478e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 4.104 | 4.104 | 2.668e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 8.208 | 8.208 | 5.337e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.951 | 0.951 | -1.604e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | 3.083e-08 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -8.395e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4104 | -3.419e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.8208 | 0.8208 | -6.409e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 3.283 | 3.283 | -1.708e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 6.566 | 6.566 | -1.246e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.36 | 1.36 | 1.762e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -7.981e-07 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -1.53e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9498 | 6.215e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.95 | 0.95 | -9.231e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.8222 | 0.8222 | -1.13e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 1.644 | 1.644 | 1.974e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.9497 | 0.9497 | 5.732e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -4.46e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -8.356e-06 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.117e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -9.478e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.8208 | 0.8208 | 2.449e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.007969 | 0.007976 | -6.425e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.01587 | 0.01589 | -2.203e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.9497 | 0.9497 | 5.338e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -2.717e-08 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.637e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4104 | -3.419e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.8208 | 0.8208 | -6.409e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 3.283 | 3.283 | -1.708e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 6.566 | 6.566 | -1.246e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.36 | 1.36 | 1.762e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -1.128e-06 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.236e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9498 | 6.215e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.95 | 0.95 | -9.231e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.8222 | 0.8222 | -1.13e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 1.644 | 1.644 | 1.974e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.9497 | 0.9497 | 5.732e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -3.004e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 2.386e-09 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.971e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.9506 | 0.9506 | -8.163e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.9516 | 0.9516 | -4.478e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 4.104 | 4.104 | 2.668e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 8.208 | 8.208 | 5.337e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.951 | 0.951 | -1.604e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -2.717e-08 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -8.395e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4104 | -3.419e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.8208 | 0.8208 | -6.409e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 3.283 | 3.283 | -1.708e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 6.566 | 6.566 | -1.246e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.36 | 1.36 | 1.762e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.876e-06 | 2.876e-06 | -2.882e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 1.144e-05 | 1.144e-05 | -4.355e-12 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 2.289e-05 | 2.289e-05 | 1.089e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 4.579e-05 | 4.579e-05 | 7.919e-13 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.8208 | 0.8208 | 2.608e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1.642 | 1.642 | 1.097e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 3.283 | 3.283 | 2.492e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 6.566 | 6.566 | -3.715e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.924e-06 | 2.924e-06 | 2.528e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -1.128e-06 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -1.53e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9498 | 6.215e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.95 | 0.95 | -9.231e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.8222 | 0.8222 | -1.13e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 1.644 | 1.644 | 1.974e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.9497 | 0.9497 | 5.732e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.9333 | 0.9333 | -1.022e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 2.462 | 2.462 | -1.448e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 4.925 | 4.925 | -2.699e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 9.849 | 9.849 | -7.301e-08 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.4851 | 0.4851 | 4.214e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.4104 | 0.4104 | -3.566e-08 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.4104 | 0.4104 | 1.424e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.8208 | 0.8208 | 1.507e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 1.642 | 1.642 | 1.361e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.915e-17 | -1.915e-17 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.895e-19 | -2.895e-19 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 4.714e-21 | -4.714e-21 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -5.004e-24 | 5.004e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -2.994e-24 | 2.994e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ss_n40C_1v60/utdrip_lpflow_ss_n40C_1v60.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -4.46e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -8.356e-06 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.117e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -2.717e-08 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.637e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -1.128e-06 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.236e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -3.004e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 2.386e-09 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.971e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.325e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 9.798e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 6.262e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -2.717e-08 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -8.395e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -1.128e-06 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -1.53e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.285e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | -5.053e-08 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.475e-07 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | -7.558e-07 | 0.07389 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -9.48e-09 | 0.02052 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.8208 | 0.8208 | 2.449e-08 | 0.04104 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.007969 | 0.007967 | 1.835e-06 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.01587 | 0.01593 | -6.008e-05 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | 5.338e-09 | 0.04749 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.882e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.355e-12 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.089e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.99e-13 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.608e-08 | 0.04104 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.097e-07 | 0.08208 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.492e-07 | 0.1642 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.528e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.407e-07 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 1.073e-06 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -1.637e-06 | 0.08041 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.4104 | 0.4104 | -1.017e-08 | 0.02052 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.8208 | 0.8208 | 2.836e-08 | 0.04104 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 3.283 | 3.283 | 1.878e-07 | 0.1642 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 6.566 | 6.566 | -1.576e-07 | 0.3283 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.36 | 1.36 | 1.762e-07 | 0.068 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.448e-08 | 0.1231 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.699e-08 | 0.2462 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.302e-08 | 0.4925 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.566e-08 | 0.02052 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.424e-08 | 0.02052 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.507e-08 | 0.04104 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.285e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -3.687e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | -5.236e-07 | 0.07389 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.9498 | 0.9498 | 6.215e-08 | 0.04749 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.95 | 0.95 | -9.231e-08 | 0.0475 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.8222 | 0.8222 | -1.13e-08 | 0.04111 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 1.644 | 1.644 | 1.974e-07 | 0.08222 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | -1.916e-10 | 0.04749 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.882e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.355e-12 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.089e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.99e-13 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.608e-08 | 0.04104 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.097e-07 | 0.08208 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.492e-07 | 0.1642 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.528e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -7.025e-07 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -3.907e-08 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -1.679e-06 | 0.08041 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.9506 | 0.9506 | -6.154e-07 | 0.04753 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.9516 | 0.9516 | -1.478e-06 | 0.04758 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 4.104 | 4.104 | 2.669e-08 | 0.2052 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 8.208 | 8.208 | 5.337e-08 | 0.4104 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.951 | 0.951 | -5.649e-08 | 0.04755 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.448e-08 | 0.1231 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.699e-08 | 0.2462 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.302e-08 | 0.4925 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.566e-08 | 0.02052 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.424e-08 | 0.02052 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.507e-08 | 0.04104 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.285e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.407e-07 | 0.08208 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -3.687e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 1.073e-06 | 0.02071 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.478 | 1.478 | -1.077e-06 | 0.07389 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.266e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.956e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.4104 | 0.4104 | -1.017e-08 | 0.02052 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.8208 | 0.8208 | 2.836e-08 | 0.04104 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 3.283 | 3.283 | 1.878e-07 | 0.1642 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 6.566 | 6.566 | -1.576e-07 | 0.3283 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.36 | 1.36 | 1.762e-07 | 0.068 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.882e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.355e-12 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.089e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.99e-13 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.608e-08 | 0.04104 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.097e-07 | 0.08208 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.492e-07 | 0.1642 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.528e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.608 | 1.608 | -1.514e-06 | 0.08039 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.391e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.018e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.9498 | 0.9498 | 6.215e-08 | 0.04749 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.95 | 0.95 | -9.231e-08 | 0.0475 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.8222 | 0.8222 | -1.13e-08 | 0.04111 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 1.644 | 1.644 | 1.974e-07 | 0.08222 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | -1.916e-10 | 0.04749 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.448e-08 | 0.1231 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.699e-08 | 0.2462 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.302e-08 | 0.4925 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.214e-08 | 0.02425 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.566e-08 | 0.02052 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.424e-08 | 0.02052 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.507e-08 | 0.04104 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -1.23e-24 | 1.23e-24 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -5.044e-25 | 5.044e-25 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.036e-24 | 1.036e-24 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -3.657e-26 | 3.657e-26 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -6.114e-28 | 6.114e-28 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.143 | 1.888e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | -5.05e-08 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.51e-07 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | 2.2e-07 | 0.07389 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -9.5e-09 | 0.02052 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.8208 | 0.8208 | 2.45e-08 | 0.04104 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.007969 | 0.007969 | -3.46e-10 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.01587 | 0.01587 | -1.75e-09 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | 5.3e-09 | 0.04749 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.88e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.36e-12 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.09e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.9e-13 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.61e-08 | 0.04104 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.1e-07 | 0.08208 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.49e-07 | 0.1642 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.52e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.41e-07 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -1.4e-08 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -1.83e-07 | 0.08041 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.4104 | 0.4104 | -1.02e-08 | 0.02052 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.8208 | 0.8208 | 2.84e-08 | 0.04104 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 3.283 | 3.283 | 1.88e-07 | 0.1642 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 6.566 | 6.566 | -1.58e-07 | 0.3283 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.36 | 1.36 | 1.76e-07 | 0.068 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.4e-08 | 0.1231 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.7e-08 | 0.2462 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.3e-08 | 0.4925 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.57e-08 | 0.02052 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.42e-08 | 0.02052 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.51e-08 | 0.04104 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.36e-07 | 0.08208 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.14 | 1.888e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -1.39e-10 | 6.84e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | -2.4e-08 | 0.07389 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.9498 | 0.9498 | 6.22e-08 | 0.04749 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.95 | 0.95 | -9.23e-08 | 0.0475 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.8222 | 0.8222 | -1.13e-08 | 0.04111 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 1.644 | 1.644 | 1.97e-07 | 0.08222 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | -2e-10 | 0.04749 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.88e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.36e-12 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.09e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.9e-13 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.61e-08 | 0.04104 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.1e-07 | 0.08208 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.49e-07 | 0.1642 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.52e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 1.05e-08 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -3.91e-08 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | 1.36e-07 | 0.08208 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -4.43e-07 | 0.08041 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.9506 | 0.9506 | -5.45e-08 | 0.04753 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.9516 | 0.9516 | -3.86e-08 | 0.04758 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 4.104 | 4.104 | 2.7e-08 | 0.2052 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 8.208 | 8.208 | 5.3e-08 | 0.4104 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.951 | 0.951 | -3.67e-08 | 0.04755 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.4e-08 | 0.1231 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.7e-08 | 0.2462 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.3e-08 | 0.4925 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.57e-08 | 0.02052 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.42e-08 | 0.02052 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.51e-08 | 0.04104 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.36e-07 | 0.08208 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.14 | 1.888e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.41e-07 | 0.08208 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -1.39e-10 | 6.84e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -1.4e-08 | 0.02071 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.478 | 1.478 | 3.65e-07 | 0.07389 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.4104 | 0.4104 | -1.02e-08 | 0.02052 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.8208 | 0.8208 | 2.84e-08 | 0.04104 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 3.283 | 3.283 | 1.88e-07 | 0.1642 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 6.566 | 6.566 | -1.58e-07 | 0.3283 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.36 | 1.36 | 1.76e-07 | 0.068 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.876e-06 | 2.876e-06 | -2.88e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 1.144e-05 | 1.144e-05 | -4.36e-12 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 2.289e-05 | 2.289e-05 | 1.09e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 4.579e-05 | 4.579e-05 | 7.9e-13 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 0.8208 | 2.61e-08 | 0.04104 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 1.642 | 1.1e-07 | 0.08208 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 3.283 | 2.49e-07 | 0.1642 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.924e-06 | 2.924e-06 | 2.52e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.608 | 1.608 | -7.8e-08 | 0.08039 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.9498 | 0.9498 | 6.22e-08 | 0.04749 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.95 | 0.95 | -9.23e-08 | 0.0475 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.8222 | 0.8222 | -1.13e-08 | 0.04111 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 1.644 | 1.644 | 1.97e-07 | 0.08222 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.9497 | 0.9497 | -2e-10 | 0.04749 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 0.9333 | -1.022e-07 | 0.04666 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 2.462 | -1.4e-08 | 0.1231 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 4.925 | -2.7e-08 | 0.2462 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 9.849 | -7.3e-08 | 0.4925 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 0.4851 | 4.21e-08 | 0.02425 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 0.4104 | -3.57e-08 | 0.02052 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 0.4104 | 1.42e-08 | 0.02052 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 0.8208 | 1.51e-08 | 0.04104 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 1.642 | 1.36e-07 | 0.08208 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 3.777e+07 | 3.777e+07 | 2.14 | 1.888e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.01587 pW, SPICE 0.01589 pW, error -2.203e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.01587 pW, SPICE 0.01589 pW, error -2.203e-05 pW against 1 pW.
- Written library: v0 isobufsrckapwr_16 (A=0 SLEEP=1) written against the reference: STA 8.208 pW, SPICE 8.208 pW, error -8.356e-06 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.01587 pW, SPICE 0.01593 pW, error -6.008e-05 pW against 0.001 pW.
- View against the states' booking: v1 clkinvkapwr_2 (A=1) KAPWR against the states' booking: STA 1.231 pW, SPICE 1.231 pW, error -5.73e-07 pW against 0.06156 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 2.924e-06 pW
- lpflow_clkbufkapwr_1 A=0: 0.4851 pW
- lpflow_clkbufkapwr_1 A=1: 0.4851 pW
- lpflow_clkbufkapwr_2 A=0: 0.8208 pW
- lpflow_clkbufkapwr_2 A=1: 0.4104 pW
- lpflow_clkbufkapwr_4 A=1: 0.4104 pW
- lpflow_clkbufkapwr_8 A=1: 0.8208 pW
- lpflow_clkinvkapwr_1 A=0: 2.876e-06 pW
- lpflow_clkinvkapwr_1 A=1: 0.9333 pW
- lpflow_clkinvkapwr_16 A=0: 4.579e-05 pW
- lpflow_clkinvkapwr_2 A=0: 5.722e-06 pW
- lpflow_clkinvkapwr_4 A=0: 1.144e-05 pW
- lpflow_clkinvkapwr_8 A=0: 2.289e-05 pW
- lpflow_decapkapwr_12 always: -2.994e-24 pW
- lpflow_decapkapwr_3 always: 1.915e-17 pW
- lpflow_decapkapwr_4 always: 2.895e-19 pW
- lpflow_decapkapwr_6 always: 4.714e-21 pW
- lpflow_decapkapwr_8 always: -5.004e-24 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.9497 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.9497 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.951 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.4104 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.001368 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.9497 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.9497 pW
- lpflow_isobufsrc_1 A=0 SLEEP=0: 0.4104 pW
- lpflow_isobufsrc_1 A=0 SLEEP=1: 0.4104 pW
- lpflow_isobufsrc_1 A=1 SLEEP=0: 0.9498 pW
- lpflow_isobufsrc_1 A=1 SLEEP=1: 0.9506 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.01589 pW
- lpflow_isobufsrc_2 A=0 SLEEP=0: 0.8208 pW
- lpflow_isobufsrc_2 A=0 SLEEP=1: 0.8208 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.95 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.9516 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.4111 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.4143 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.007976 pW
- lpflow_isobufsrc_8 A=1 SLEEP=0: 0.8222 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.9706 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.9706 pW
