# Proof at ff_100C_1v95

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_100C_1v95/char.lib |
| VPWR | build/proof/ff_100C_1v95/view_VPWR.lib |
| KAPWR | build/proof/ff_100C_1v95/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_100C_1v95/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_100C_1v95/view_VPWRIN.lib |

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

87 of the 87 states walked converged and held every output at its level, in one session for each of the 34 cells.
The largest difference between the device bulk currents and I(VPB) was 2.17e-20 A (I(VPB) 1.16e-11 A), and between the supply side and the ground side 0.000234 pW (ground side 715.6 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | -0.0001467 | 99.11 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 105.1 | -1.419e-05 | 5.254 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8005 | 8005 | -4.693e-06 | 400.3 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1391 | -0.0001863 | 69.55 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 530.7 | 530.7 | 5.435e-05 | 26.53 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1004 | 1004 | 8.039e-06 | 50.2 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 2366 | 2366 | 0.0001048 | 118.3 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 4726 | 4726 | 0.0001877 | 236.3 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 486.7 | 486.7 | -1.464e-05 | 24.33 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 572.7 | 572.7 | -3.645e-05 | 28.63 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 222.6 | 222.6 | -4.074e-05 | 11.13 | pass |
| v0 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v0 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v0 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v0 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v0 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v0 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v0 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v0 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v0 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -1.568e-05 | 9.21 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 9410 | 1.897e-05 | 470.5 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 543.8 | 4.456e-05 | 27.19 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 79.75 | -1.754e-06 | 3.988 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 107.3 | 107.3 | -4.809e-05 | 5.367 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 360.1 | 360.1 | -5.693e-05 | 18.01 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 715.6 | 715.6 | 0.000253 | 35.78 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 531.7 | 531.7 | 4.067e-05 | 26.59 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 578.5 | 578.5 | -1.102e-05 | 28.93 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v1 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v1 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v1 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v1 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v1 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v1 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v1 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v1 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v1 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v1 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -4.063e-05 | 7.429 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.000577 | 490.2 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1636 | -0.0005555 | 81.79 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 245 | 245 | -1.149e-05 | 12.25 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 397 | 397 | -8.75e-06 | 19.85 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 522 | 522 | -2.316e-05 | 26.1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 157 | 157 | -3.94e-05 | 7.849 | pass |
| v2 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v2 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v2 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v2 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v2 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v2 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v2 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v2 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v2 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | -0.0001198 | 79.42 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 580.5 | 5.68e-05 | 29.03 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3803 | 3803 | 0.000425 | 190.1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 480.9 | 3.333e-05 | 24.04 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 371.6 | 371.6 | 4.032e-05 | 18.58 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 650.4 | 650.4 | -5.656e-05 | 32.52 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 4761 | 4761 | 2.019e-05 | 238.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 9522 | 9522 | 4.04e-05 | 476.1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 260.9 | 260.9 | -2.639e-05 | 13.05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 623.7 | 623.7 | -4.222e-05 | 31.18 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 241.8 | 241.8 | -4.024e-05 | 12.09 | pass |
| v3 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v3 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v3 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v3 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v3 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v3 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v3 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v3 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v3 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v3 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -1.568e-05 | 9.21 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -4.063e-05 | 7.429 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 9410 | 1.897e-05 | 470.5 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1247 | 0.000429 | 62.36 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004409 | 54.36 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.0001382 | 85.66 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002239 | 133.3 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 79.75 | -1.754e-06 | 3.988 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 107.3 | 107.3 | -4.809e-05 | 5.367 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 360.1 | 360.1 | -5.693e-05 | 18.01 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 715.6 | 715.6 | 0.000253 | 35.78 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 531.7 | 531.7 | 4.067e-05 | 26.59 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 578.5 | 578.5 | -1.102e-05 | 28.93 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v4 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v4 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v4 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v4 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v4 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v4 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v4 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v4 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v4 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.000577 | 490.2 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 572.8 | -8.851e-06 | 28.64 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0003287 | 75.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004932 | 79.46 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002578 | 87.06 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 245 | 245 | -1.149e-05 | 12.25 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 397 | 397 | -8.75e-06 | 19.85 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 522 | 522 | -2.316e-05 | 26.1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 157 | 157 | -3.94e-05 | 7.849 | pass |
| v5 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v5 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v5 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v5 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v5 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v5 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v5 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v5 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v5 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v5 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | -0.0001467 | 99.11 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 105.1 | -1.419e-05 | 5.254 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8005 | 8005 | 7.931e-05 | 400.3 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1391 | -0.0001863 | 69.55 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 530.7 | 530.7 | 5.435e-05 | 26.53 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1004 | 1004 | 8.039e-06 | 50.2 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 2366 | 2366 | 0.0001048 | 118.3 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 4726 | 4726 | 0.0001877 | 236.3 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 486.7 | 486.7 | -1.464e-05 | 24.33 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 572.7 | 572.7 | -3.645e-05 | 28.63 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 222.6 | 222.6 | -4.074e-05 | 11.13 | pass |
| v0 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v0 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v0 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v0 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v0 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v0 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v0 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v0 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v0 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -1.568e-05 | 9.21 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 9410 | -9.103e-05 | 470.5 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 543.8 | 4.456e-05 | 27.19 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 79.75 | -1.754e-06 | 3.988 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 107.3 | 107.3 | -4.809e-05 | 5.367 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 360.1 | 360.1 | -5.693e-05 | 18.01 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 715.6 | 715.6 | 0.000253 | 35.78 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 531.7 | 531.7 | 4.067e-05 | 26.59 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 578.5 | 578.5 | -1.102e-05 | 28.93 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v1 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v1 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v1 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v1 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v1 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v1 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v1 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v1 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v1 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v1 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -4.063e-05 | 7.429 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.001027 | 490.2 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1636 | -0.0005555 | 81.79 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 245 | 245 | -1.149e-05 | 12.25 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 397 | 397 | -8.75e-06 | 19.85 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 522 | 522 | -2.316e-05 | 26.1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 157 | 157 | -3.94e-05 | 7.849 | pass |
| v2 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v2 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v2 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v2 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v2 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v2 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v2 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v2 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v2 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | -0.0001198 | 79.42 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 580.5 | 5.68e-05 | 29.03 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3803 | 3803 | 0.000535 | 190.1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 480.9 | 3.333e-05 | 24.04 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 371.6 | 371.6 | 4.032e-05 | 18.58 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 650.4 | 650.4 | -5.656e-05 | 32.52 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 4761 | 4761 | 2.019e-05 | 238.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 9522 | 9522 | 4.04e-05 | 476.1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 260.9 | 260.9 | -2.639e-05 | 13.05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 623.7 | 623.7 | -4.222e-05 | 31.18 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 241.8 | 241.8 | -4.024e-05 | 12.09 | pass |
| v3 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v3 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v3 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v3 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v3 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v3 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v3 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v3 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v3 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v3 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -1.568e-05 | 9.21 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -4.063e-05 | 7.429 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 9410 | -9.103e-05 | 470.5 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1247 | 0.000429 | 62.36 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1087 | -0.0004071 | 54.36 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1713 | 0.000172 | 85.66 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2665 | 2665 | 0.0002677 | 133.3 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 79.75 | -1.754e-06 | 3.988 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 107.3 | 107.3 | -4.809e-05 | 5.367 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 360.1 | 360.1 | -5.693e-05 | 18.01 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 715.6 | 715.6 | 0.000253 | 35.78 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 531.7 | 531.7 | 4.067e-05 | 26.59 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 578.5 | 578.5 | -1.102e-05 | 28.93 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v4 | clkinvkapwr_1 | A=0 | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v4 | clkinvkapwr_4 | A=0 | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v4 | clkinvkapwr_8 | A=0 | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v4 | clkinvkapwr_16 | A=0 | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v4 | clkbufkapwr_1 | A=0 | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v4 | clkbufkapwr_2 | A=0 | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v4 | clkbufkapwr_8 | A=0 | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v4 | clkbufkapwr_16 | A=0 | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v4 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 6.902 | 6.902 | -8.162e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.001027 | 490.2 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 572.8 | -8.851e-06 | 28.64 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1514 | -0.0002727 | 75.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1589 | 0.0004392 | 79.46 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1741 | 1741 | 0.0002038 | 87.06 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 245 | 245 | -1.149e-05 | 12.25 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 397 | 397 | -8.75e-06 | 19.85 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 522 | 522 | -2.316e-05 | 26.1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 157 | 157 | -3.94e-05 | 7.849 | pass |
| v5 | clkinvkapwr_1 | A=1 | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v5 | clkinvkapwr_4 | A=1 | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v5 | clkinvkapwr_8 | A=1 | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v5 | clkinvkapwr_16 | A=1 | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v5 | clkbufkapwr_1 | A=1 | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v5 | clkbufkapwr_2 | A=1 | 580.2 | 580.2 | 7.725e-06 | 29.01 | pass |
| v5 | clkbufkapwr_4 | A=1 | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v5 | clkbufkapwr_8 | A=1 | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v5 | clkbufkapwr_16 | A=1 | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v5 | decapkapwr_3 | always | 0 | -5.85e-29 | 5.85e-29 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -3.9e-29 | 3.9e-29 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 9.75e-29 | -9.75e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 9.75e-30 | -9.75e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.0001467 | 99.11 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 105.1 | 105.1 | -1.333e-05 | 5.254 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -6.982e-06 | 9.21 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 7821 | 7821 | 1.1e-05 | 391.1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1391 | 1391 | -0.0001849 | 69.55 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 530.7 | 530.7 | 5.435e-05 | 26.53 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1004 | 1004 | 8.039e-06 | 50.2 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 2366 | 2366 | 7.019e-05 | 118.3 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 4726 | 4726 | 0.0001152 | 236.3 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 486.7 | 486.7 | -1.358e-05 | 24.33 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 572.7 | 572.7 | -3.89e-05 | 28.63 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 222.6 | 222.6 | -4.074e-05 | 11.13 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.162e-07 | 0.3451 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -6.915e-06 | 9.21 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0001184 | 79.42 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | 0.0001413 | 391.1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 543.8 | 543.8 | 4.454e-05 | 27.19 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 79.75 | 79.75 | -3.171e-06 | 3.988 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 107.3 | 107.3 | -4.759e-05 | 5.367 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 360.1 | 360.1 | 4.958e-06 | 18.01 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 715.6 | 715.6 | 1.934e-05 | 35.78 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 531.7 | 531.7 | 4.068e-05 | 26.59 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 578.5 | 578.5 | -1.239e-05 | 28.93 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.726e-06 | 29.01 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -4.054e-05 | 7.429 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.0001467 | 99.11 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.0004303 | 391.1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1636 | 1636 | -0.0005555 | 81.79 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 245 | 245 | -1.148e-05 | 12.25 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 397 | 397 | -8.751e-06 | 19.85 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 522 | 522 | -2.265e-05 | 26.1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 157 | 157 | -3.922e-05 | 7.849 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.162e-07 | 0.3451 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0001187 | 79.42 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 580.5 | 580.5 | 5.68e-05 | 29.03 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2716 | 2716 | 4.799e-05 | 135.8 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 480.9 | 480.9 | 3.216e-05 | 24.04 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 371.6 | 371.6 | 4.067e-05 | 18.58 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 650.4 | 650.4 | -5.681e-05 | 32.52 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 4761 | 4761 | 2.019e-05 | 238.1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 9522 | 9522 | 4.038e-05 | 476.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 260.9 | 260.9 | -2.639e-05 | 13.05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 623.7 | 623.7 | -4.222e-05 | 31.18 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 241.8 | 241.8 | -4.02e-05 | 12.09 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.726e-06 | 29.01 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -6.915e-06 | 9.21 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -4.054e-05 | 7.429 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0001184 | 79.42 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | 0.0001413 | 391.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1247 | 1247 | 0.0004291 | 62.36 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0004323 | 51.77 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.0001466 | 83.06 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.0002324 | 130.7 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 79.75 | 79.75 | -3.171e-06 | 3.988 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 107.3 | 107.3 | -4.759e-05 | 5.367 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 360.1 | 360.1 | 4.958e-06 | 18.01 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 715.6 | 715.6 | 1.934e-05 | 35.78 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 531.7 | 531.7 | 4.068e-05 | 26.59 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 578.5 | 578.5 | -1.239e-05 | 28.93 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 673.3 | 673.3 | -2.777e-05 | 33.67 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.727e-06 | 2.592 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.914e-05 | 10.14 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.372e-05 | 20.28 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.702e-06 | 40.6 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.727e-05 | 18.18 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.0003662 | 50.21 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.0002769 | 97.82 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.0004154 | 195.5 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.928e-05 | 391.1 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.162e-07 | 0.3451 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.0003679 | 71.56 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.687e-05 | 8.533 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.0001467 | 99.11 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.0004303 | 391.1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 572.8 | 572.8 | -7.981e-06 | 28.64 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.0004959 | 55.52 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.0002605 | 63.12 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 245 | 245 | -1.148e-05 | 12.25 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 397 | 397 | -8.751e-06 | 19.85 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 522 | 522 | -2.265e-05 | 26.1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 157 | 157 | -3.922e-05 | 7.849 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.118e-05 | 35.75 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.919e-05 | 142.8 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.0006422 | 285.7 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.004834 | 571.4 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.726e-06 | 29.01 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.843e-05 | 34.08 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.0002824 | 67.89 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.0003153 | 135.8 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -2.384e-16 | 2.384e-16 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 2.454e-16 | -2.454e-16 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | 1.016e-16 | -1.016e-16 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.454e-16 | 1.454e-16 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 1.429e-17 | -1.429e-17 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.677 | 7.854e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.46e-05 | 5.07 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.000147 | 99.11 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 105.1 | 105.1 | -1.33e-05 | 5.254 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -7e-06 | 9.21 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 7821 | 7821 | 1.1e-05 | 391.1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1391 | 1391 | -0.000184 | 69.55 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 530.7 | 530.7 | 5.44e-05 | 26.53 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1004 | 1004 | 8e-06 | 50.2 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 2366 | 2366 | 7.4e-05 | 118.3 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 4726 | 4726 | 0.000118 | 236.3 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 486.7 | 486.7 | -1.46e-05 | 24.33 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 572.7 | 572.7 | -3.88e-05 | 28.63 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 222.6 | 222.6 | -4.07e-05 | 11.13 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.73e-06 | 2.592 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.91e-05 | 10.14 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.37e-05 | 20.28 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.7e-06 | 40.6 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.73e-05 | 18.18 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.000366 | 50.21 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.000277 | 97.82 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.000415 | 195.5 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.9e-05 | 391.1 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.17e-07 | 0.3451 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.000368 | 71.56 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -6.9e-06 | 9.21 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.69e-05 | 8.533 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.000119 | 79.42 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | 0.000141 | 391.1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 543.8 | 543.8 | 4.48e-05 | 27.19 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 79.75 | 79.75 | -3.18e-06 | 3.988 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 107.3 | 107.3 | -4.76e-05 | 5.367 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 360.1 | 360.1 | 4.9e-06 | 18.01 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 715.6 | 715.6 | 2.01e-05 | 35.78 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 531.7 | 531.7 | 4.07e-05 | 26.59 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 578.5 | 578.5 | -9.7e-06 | 28.93 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 673.3 | 673.3 | -2.78e-05 | 33.67 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.12e-05 | 35.75 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.9e-05 | 142.8 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.000642 | 285.7 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.00483 | 571.4 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.7e-06 | 29.01 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.84e-05 | 34.08 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.000282 | 67.89 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.000315 | 135.8 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.7 | 7.854e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.46e-05 | 5.07 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -4.05e-05 | 7.429 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.000147 | 99.11 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.00043 | 391.1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1636 | 1636 | -0.000555 | 81.79 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 245 | 245 | -1.15e-05 | 12.25 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 397 | 397 | -8.8e-06 | 19.85 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 522 | 522 | -2.27e-05 | 26.1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 157 | 157 | -3.92e-05 | 7.849 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.73e-06 | 2.592 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.91e-05 | 10.14 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.37e-05 | 20.28 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.7e-06 | 40.6 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.73e-05 | 18.18 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.000366 | 50.21 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.000277 | 97.82 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.000415 | 195.5 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.9e-05 | 391.1 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.17e-07 | 0.3451 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.000368 | 71.56 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.000119 | 79.42 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 580.5 | 580.5 | 5.68e-05 | 29.03 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2716 | 2716 | 4.8e-05 | 135.8 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 480.9 | 480.9 | 3.22e-05 | 24.04 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 371.6 | 371.6 | 4.06e-05 | 18.58 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 650.4 | 650.4 | -5.69e-05 | 32.52 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 4761 | 4761 | 2e-05 | 238.1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 9522 | 9522 | 4e-05 | 476.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 260.9 | 260.9 | -2.64e-05 | 13.05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 623.7 | 623.7 | -4.22e-05 | 31.18 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 241.8 | 241.8 | -4.02e-05 | 12.09 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.12e-05 | 35.75 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.9e-05 | 142.8 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.000642 | 285.7 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.00483 | 571.4 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.7e-06 | 29.01 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.84e-05 | 34.08 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.000282 | 67.89 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.000315 | 135.8 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.7 | 7.854e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.46e-05 | 5.07 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -6.9e-06 | 9.21 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -4.05e-05 | 7.429 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.000119 | 79.42 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | 0.000141 | 391.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1247 | 1247 | 0.000432 | 62.36 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.000432 | 51.77 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1661 | 1661 | 0.000147 | 83.06 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2614 | 2614 | 0.000232 | 130.7 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.43e-06 | 2.593 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 79.75 | 79.75 | -3.18e-06 | 3.988 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 107.3 | 107.3 | -4.76e-05 | 5.367 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 360.1 | 360.1 | 4.9e-06 | 18.01 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 715.6 | 715.6 | 2.01e-05 | 35.78 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 531.7 | 531.7 | 4.07e-05 | 26.59 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 578.5 | 578.5 | -9.7e-06 | 28.93 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 673.3 | 673.3 | -2.78e-05 | 33.67 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 51.84 | 2.73e-06 | 2.592 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 202.8 | 2.91e-05 | 10.14 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 405.6 | -5.37e-05 | 20.28 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 812 | 812 | -8.7e-06 | 40.6 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 363.5 | -6.73e-05 | 18.18 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 1004 | 1004 | -0.000366 | 50.21 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1956 | 1956 | 0.000277 | 97.82 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 3911 | 3911 | -0.000415 | 195.5 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 7821 | 7821 | 4.9e-05 | 391.1 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 6.902 | 6.902 | -8.17e-07 | 0.3451 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | -0.000368 | 71.56 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.000377 | 54.34 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.69e-05 | 8.533 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -0.000147 | 99.11 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.00043 | 391.1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 572.8 | 572.8 | -7.6e-06 | 28.64 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -0.000326 | 51.78 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1110 | 1110 | 0.000496 | 55.52 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1262 | 1262 | 0.000261 | 63.12 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.7e-06 | 23.94 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 245 | 245 | -1.15e-05 | 12.25 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 397 | 397 | -8.8e-06 | 19.85 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2168 | 2168 | -0.000507 | 108.4 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4336 | 4336 | -0.000124 | 216.8 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 522 | 522 | -2.27e-05 | 26.1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 312.7 | 312.7 | -4.07e-05 | 15.64 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 157 | 157 | -3.92e-05 | 7.849 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 714.9 | -6.12e-05 | 35.75 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 2857 | 2857 | -9.9e-05 | 142.8 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 5713 | 5713 | -0.000642 | 285.7 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 1.143e+04 | 1.143e+04 | 0.00483 | 571.4 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 363.5 | 1.15e-05 | 18.18 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 580.2 | 7.7e-06 | 29.01 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 681.6 | 2.84e-05 | 34.08 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 1358 | 1358 | 0.000282 | 67.89 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 2716 | 2716 | -0.000315 | 135.8 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.571e+08 | 1.571e+08 | 3.7 | 7.854e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_2 (A=0 SLEEP=1) total against the reference: STA 107.3 pW, SPICE 107.3 pW, error -4.809e-05 pW against 5.367 pW.
- Unmodified library: v1 isobufsrc_2 (A=0 SLEEP=1) unmodified against the reference: STA 107.3 pW, SPICE 107.3 pW, error -4.809e-05 pW against 5.367 pW.
- View against the reference: v1 lsbuf_lh_hl_isowell_tap_2 (A=1) VPWR against the reference: STA 1110 pW, SPICE 1110 pW, error 0.0004959 pW against 55.52 pW.
- View against the states' booking: v1 lsbuf_lh_hl_isowell_tap_2 (A=1) VPWR against the states' booking: STA 1110 pW, SPICE 1110 pW, error 0.000496 pW against 55.52 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_decapkapwr_12 always: 9.75e-30 pW
- lpflow_decapkapwr_3 always: -5.85e-29 pW
- lpflow_decapkapwr_4 always: 0 pW
- lpflow_decapkapwr_6 always: -3.9e-29 pW
- lpflow_decapkapwr_8 always: 9.75e-29 pW
