# Proof at tt_025C_1v80

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/tt_025C_1v80/char.lib |
| VPWR | build/proof/tt_025C_1v80/view_VPWR.lib |
| KAPWR | build/proof/tt_025C_1v80/view_KAPWR.lib |
| LOWLVPWR | build/proof/tt_025C_1v80/view_LOWLVPWR.lib |
| VPWRIN | build/proof/tt_025C_1v80/view_VPWRIN.lib |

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
The largest difference between the device bulk currents and I(VPB) was 4.3e-20 A (I(VPB) 2.33e-12 A), and between the supply side and the ground side 9.71e-05 pW (ground side 2.811 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | -8.653e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.254 | -2.268e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 54.53 | 54.53 | -1.737e-05 | 2.727 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.087 | -2.467e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 2.763 | 2.763 | -1.597e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 5.469 | 5.469 | 4.232e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1.406 | 1.406 | -4.69e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 2.811 | 2.811 | 3.883e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 2.713 | 2.713 | -2.43e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 2.805 | 2.805 | -4.564e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 4.313 | 4.313 | -3.527e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v0 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v0 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -2.222e-05 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.991e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | 7.58e-07 | 2.337 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.22 | 7.22 | -1.921e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.756 | 1.185e-08 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 5.456 | 5.456 | 1.845e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 22.01 | 22.01 | 4.403e-05 | 1.1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 44.01 | 44.01 | 4.385e-05 | 2.201 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.763 | 2.763 | 3.03e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 6.765 | 6.765 | -9.788e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 6.87 | 6.87 | 1.545e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v1 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v1 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.387e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -8.753e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | 2.036e-06 | 2.728 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.156 | -8.644e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.461 | -5.767e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 4.869 | 4.869 | -1.121e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 8.68 | 8.68 | -9.262e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 17.36 | 17.36 | -3.532e-06 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.75 | 2.75 | -2.421e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 8.364 | 8.364 | -3.363e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 4.309 | 4.309 | -8.403e-08 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v2 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v2 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | -6.763e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.817 | -2.357e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 16.04 | 16.04 | -1.799e-06 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.217 | -2.97e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 4.178 | 4.178 | -8.076e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 4.303 | 4.303 | -2.683e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 27.07 | 27.07 | -3.064e-06 | 1.353 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 54.14 | 54.14 | -6.228e-06 | 2.707 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 8.309 | 8.309 | 3.265e-08 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 6.815 | 6.815 | -5.585e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 4.406 | 4.406 | -1.448e-06 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v3 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v3 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -2.222e-05 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -8.753e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | 7.58e-07 | 2.337 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.075 | -4.248e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.086e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 6.472e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -8.576e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.756 | 1.185e-08 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 5.456 | 5.456 | 1.845e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 22.01 | 22.01 | 4.403e-05 | 1.1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 44.01 | 44.01 | 4.385e-05 | 2.201 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.763 | 2.763 | 3.03e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 6.765 | 6.765 | -9.788e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 6.87 | 6.87 | 1.545e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v4 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v4 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.387e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.991e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | 2.036e-06 | 2.728 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.177 | -5.537e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.573e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.498e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.461 | -5.767e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 4.869 | 4.869 | -1.121e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 8.68 | 8.68 | -9.262e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 17.36 | 17.36 | -3.532e-06 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.75 | 2.75 | -2.421e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 8.364 | 8.364 | -3.363e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 4.309 | 4.309 | -8.403e-08 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v5 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v5 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | -8.653e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.254 | -2.268e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 54.53 | 54.53 | -1.827e-05 | 2.727 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.087 | -2.467e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 2.763 | 2.763 | -1.597e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 5.469 | 5.469 | 4.232e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1.406 | 1.406 | -4.69e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 2.811 | 2.811 | 3.883e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 2.713 | 2.713 | -2.43e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 2.805 | 2.805 | -4.564e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 4.313 | 4.313 | -3.527e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v0 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v0 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -2.222e-05 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.991e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | -7.62e-07 | 2.337 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.22 | 7.22 | -1.921e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.756 | 1.185e-08 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 5.456 | 5.456 | 1.845e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 22.01 | 22.01 | 4.403e-05 | 1.1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 44.01 | 44.01 | 4.385e-05 | 2.201 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.763 | 2.763 | 3.03e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 6.765 | 6.765 | -9.788e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 6.87 | 6.87 | 1.545e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v1 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v1 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.387e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -8.753e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | 3.736e-06 | 2.728 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.156 | -8.644e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.461 | -5.767e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 4.869 | 4.869 | -1.121e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 8.68 | 8.68 | -9.262e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 17.36 | 17.36 | -3.532e-06 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.75 | 2.75 | -2.421e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 8.364 | 8.364 | -3.363e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 4.309 | 4.309 | -8.403e-08 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v2 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v2 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | -6.763e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.817 | -2.357e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 16.04 | 16.04 | -1.819e-06 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.217 | -2.97e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 4.178 | 4.178 | -8.076e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 4.303 | 4.303 | -2.683e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 27.07 | 27.07 | -3.064e-06 | 1.353 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 54.14 | 54.14 | -6.228e-06 | 2.707 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 8.309 | 8.309 | 3.265e-08 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 6.815 | 6.815 | -5.585e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 4.406 | 4.406 | -1.448e-06 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v3 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v3 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -2.222e-05 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -8.753e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | -7.62e-07 | 2.337 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.075 | -4.248e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.341 | -4.674e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.122 | 5.196e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.54 | -9.852e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.756 | 1.185e-08 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 5.456 | 5.456 | 1.845e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 22.01 | 22.01 | 4.403e-05 | 1.1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 44.01 | 44.01 | 4.385e-05 | 2.201 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.763 | 2.763 | 3.03e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 6.765 | 6.765 | -9.788e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 6.87 | 6.87 | 1.545e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.05522 | 0.05522 | -2.649e-09 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.2188 | 0.2188 | -4.449e-08 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.4376 | 0.4376 | 2.002e-08 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.8756 | 0.8756 | -3.036e-08 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 2.75 | 2.75 | 1.548e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 5.469 | 5.469 | -9.295e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 10.88 | 10.88 | 3.93e-06 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v4 | clkbufkapwr_16 | A=0 | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v4 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.002708 | 0.002708 | -1.46e-10 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | 3.484e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.387e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.991e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | 3.736e-06 | 2.728 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.177 | -5.537e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 8.993 | -1.184e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 9.197 | -1.133e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 9.605 | 9.605 | -5.598e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.461 | -5.767e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 4.869 | 4.869 | -1.121e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 8.68 | 8.68 | -9.262e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 17.36 | 17.36 | -3.532e-06 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.75 | 2.75 | -2.421e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 8.364 | 8.364 | -3.363e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 4.309 | 4.309 | -8.403e-08 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 5.297 | 5.297 | -4.126e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 16.24 | 16.24 | 2.767e-06 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v5 | clkinvkapwr_16 | A=1 | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v5 | clkbufkapwr_1 | A=1 | 2.75 | 2.75 | 1.419e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 2.817 | 2.817 | 3.61e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 2.927 | 2.927 | -3.246e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 5.851 | 5.851 | -1.264e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 11.7 | 11.7 | -1.953e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -1.262e-25 | 1.262e-25 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.462e-16 | -2.462e-16 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -3.6e-32 | 3.6e-32 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 7.2e-33 | -7.2e-33 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 7.2e-32 | -7.2e-32 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.653e-07 | 0.5516 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 4.254 | 4.254 | -2.121e-07 | 0.2127 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -1.376e-07 | 0.5503 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.908e-06 | 2.176 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 8.087 | 8.087 | -1.889e-06 | 0.4044 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 2.763 | 2.763 | -1.597e-07 | 0.1381 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 5.469 | 5.469 | 4.232e-07 | 0.2734 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1.406 | 1.406 | -1.993e-06 | 0.07031 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 2.811 | 2.811 | -5.829e-05 | 0.1405 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 2.713 | 2.713 | 1.436e-06 | 0.1357 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 2.805 | 2.805 | -3.522e-07 | 0.1403 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 4.313 | 4.313 | -3.527e-07 | 0.2156 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.649e-09 | 0.002761 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.449e-08 | 0.01094 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2.002e-08 | 0.02188 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.036e-08 | 0.04378 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.548e-07 | 0.1375 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.295e-08 | 0.2734 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.484e-07 | 0.4061 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -1.147e-07 | 0.5503 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -2.991e-08 | 0.2129 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -2.638e-06 | 0.1604 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.913e-06 | 2.176 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 7.22 | 7.22 | -2.053e-06 | 0.361 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.756 | 2.756 | 2.714e-07 | 0.1378 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.456 | 5.456 | 2.003e-07 | 0.2728 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 22.01 | 22.01 | 2.328e-06 | 1.1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 44.01 | 44.01 | -6.684e-06 | 2.201 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.763 | 2.763 | 3.03e-07 | 0.1382 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.765 | 6.765 | -1.044e-06 | 0.3383 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 6.87 | 6.87 | 1.546e-07 | 0.3435 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.126e-07 | 0.2649 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.767e-06 | 0.812 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.419e-07 | 0.1375 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3.246e-09 | 0.1463 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.264e-07 | 0.2926 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.953e-06 | 0.5851 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.388e-08 | 0.217 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | -7.429e-07 | 0.01767 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.653e-07 | 0.5516 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | 2.901e-06 | 2.176 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 8.156 | 8.156 | -8.643e-07 | 0.4078 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 4.461 | 4.461 | -5.767e-07 | 0.223 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.869 | 4.869 | -1.121e-07 | 0.2435 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 8.68 | 8.68 | -9.262e-07 | 0.434 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 17.36 | 17.36 | -3.532e-06 | 0.868 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.75 | 2.75 | -1.706e-08 | 0.1375 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 8.364 | 8.364 | -3.363e-07 | 0.4182 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 4.309 | 4.309 | -9.822e-08 | 0.2155 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.649e-09 | 0.002761 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.449e-08 | 0.01094 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2.002e-08 | 0.02188 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.036e-08 | 0.04378 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.548e-07 | 0.1375 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.295e-08 | 0.2734 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.484e-07 | 0.4061 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -1.827e-06 | 0.1604 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 2.817 | 2.817 | -2.357e-07 | 0.1409 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.388e-08 | 0.217 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 11.7 | 11.7 | -1.853e-06 | 0.5851 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 7.217 | 7.217 | -2.104e-06 | 0.3609 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 4.178 | 4.178 | -4.764e-07 | 0.2089 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 4.303 | 4.303 | -3.158e-06 | 0.2152 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 27.07 | 27.07 | -3.064e-06 | 1.353 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 54.14 | 54.14 | -6.228e-06 | 2.707 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 8.309 | 8.309 | 3.265e-08 | 0.4154 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 6.815 | 6.815 | -5.585e-07 | 0.3408 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 4.406 | 4.406 | -1.233e-06 | 0.2203 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.126e-07 | 0.2649 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.767e-06 | 0.812 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.419e-07 | 0.1375 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3.246e-09 | 0.1463 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.264e-07 | 0.2926 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.953e-06 | 0.5851 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -1.147e-07 | 0.5503 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | -7.429e-07 | 0.01767 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -2.638e-06 | 0.1604 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.913e-06 | 2.176 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 8.075 | 8.075 | -3.829e-06 | 0.4037 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.484e-08 | 0.3143 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.512e-07 | 0.4534 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.536e-07 | 0.724 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.756 | 2.756 | 2.714e-07 | 0.1378 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.456 | 5.456 | 2.003e-07 | 0.2728 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 22.01 | 22.01 | 2.328e-06 | 1.1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 44.01 | 44.01 | -6.684e-06 | 2.201 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.763 | 2.763 | 3.03e-07 | 0.1382 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.765 | 6.765 | -1.044e-06 | 0.3383 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 6.87 | 6.87 | 1.546e-07 | 0.3435 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.649e-09 | 0.002761 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.449e-08 | 0.01094 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2.002e-08 | 0.02188 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.036e-08 | 0.04378 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.548e-07 | 0.1375 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.295e-08 | 0.2734 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.743e-06 | 1.088 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.914e-06 | 2.176 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.484e-07 | 0.4061 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.388e-08 | 0.217 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -2.991e-08 | 0.2129 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.653e-07 | 0.5516 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | 2.901e-06 | 2.176 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 7.177 | 7.177 | -1.009e-06 | 0.3589 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.045e-07 | 0.3143 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.235e-07 | 0.3245 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 9.955e-08 | 0.3449 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 4.461 | 4.461 | -5.767e-07 | 0.223 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.869 | 4.869 | -1.121e-07 | 0.2435 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 8.68 | 8.68 | -9.262e-07 | 0.434 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 17.36 | 17.36 | -3.532e-06 | 0.868 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.75 | 2.75 | -1.706e-08 | 0.1375 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 8.364 | 8.364 | -3.363e-07 | 0.4182 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 4.309 | 4.309 | -9.822e-08 | 0.2155 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.126e-07 | 0.2649 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.767e-06 | 0.812 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.184e-07 | 1.624 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.845e-06 | 3.248 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.419e-07 | 0.1375 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3.246e-09 | 0.1463 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.264e-07 | 0.2926 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.953e-06 | 0.5851 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -1.15e-20 | 1.15e-20 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 5.633e-20 | -5.633e-20 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -3.654e-21 | 3.654e-21 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 1.416e-20 | -1.416e-20 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -7.902e-22 | 7.902e-22 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.108 | 4.731e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.23e-08 | 0.00547 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.7e-07 | 0.5516 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 4.254 | 4.254 | -1.68e-07 | 0.2127 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -6e-08 | 0.5503 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 8.087 | 8.087 | -1.12e-07 | 0.4044 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 2.763 | 2.763 | -1.6e-07 | 0.1381 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 5.469 | 5.469 | 4.23e-07 | 0.2734 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1.406 | 1.406 | 3.75e-07 | 0.07031 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 2.811 | 2.811 | 1.96e-07 | 0.1405 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 2.713 | 2.713 | -2.27e-07 | 0.1357 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 2.805 | 2.805 | -3.56e-07 | 0.1403 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 4.313 | 4.313 | -3.53e-07 | 0.2156 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.65e-09 | 0.002761 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.45e-08 | 0.01094 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2e-08 | 0.02188 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.04e-08 | 0.04378 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.55e-07 | 0.1375 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.3e-08 | 0.2734 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.74e-06 | 1.088 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.0001354 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.48e-07 | 0.4061 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -9e-08 | 0.5503 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -3e-08 | 0.2129 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -7.8e-08 | 0.1604 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 7.22 | 7.22 | -4.75e-07 | 0.361 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.756 | 2.756 | 2.99e-07 | 0.1378 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.456 | 5.456 | 2.71e-07 | 0.2728 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 22.01 | 22.01 | 2.22e-06 | 1.1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 44.01 | 44.01 | -6.42e-06 | 2.201 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.763 | 2.763 | 3.03e-07 | 0.1382 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.765 | 6.765 | -2.02e-07 | 0.3383 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 6.87 | 6.87 | 1.55e-07 | 0.3435 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.13e-07 | 0.2649 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.77e-06 | 0.812 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.2e-07 | 1.624 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.84e-06 | 3.248 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.42e-07 | 0.1375 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3e-09 | 0.1463 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.26e-07 | 0.2926 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.95e-06 | 0.5851 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.11 | 4.731e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.23e-08 | 0.00547 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.4e-08 | 0.217 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | 1.24e-08 | 0.01767 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.7e-07 | 0.5516 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | 2.9e-06 | 2.176 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 8.156 | 8.156 | -3.68e-07 | 0.4078 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 4.461 | 4.461 | -5.77e-07 | 0.223 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.869 | 4.869 | -1.12e-07 | 0.2435 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 8.68 | 8.68 | -9.26e-07 | 0.434 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 17.36 | 17.36 | -3.53e-06 | 0.868 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.75 | 2.75 | -3.59e-07 | 0.1375 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 8.364 | 8.364 | -3.36e-07 | 0.4182 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 4.309 | 4.309 | -7.1e-08 | 0.2155 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.65e-09 | 0.002761 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.45e-08 | 0.01094 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2e-08 | 0.02188 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.04e-08 | 0.04378 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.55e-07 | 0.1375 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.3e-08 | 0.2734 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.74e-06 | 1.088 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.0001354 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.48e-07 | 0.4061 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -6.91e-07 | 0.1604 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 2.817 | 2.817 | -2.36e-07 | 0.1409 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.4e-08 | 0.217 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 11.7 | 11.7 | -1.85e-06 | 0.5851 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 7.217 | 7.217 | -4.06e-07 | 0.3609 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 4.178 | 4.178 | 1.15e-07 | 0.2089 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 4.303 | 4.303 | -1.22e-07 | 0.2152 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 27.07 | 27.07 | -3.06e-06 | 1.353 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 54.14 | 54.14 | -6.23e-06 | 2.707 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 8.309 | 8.309 | 3.3e-08 | 0.4154 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 6.815 | 6.815 | -5.59e-07 | 0.3408 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 4.406 | 4.406 | 2.07e-07 | 0.2203 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.13e-07 | 0.2649 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.77e-06 | 0.812 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.2e-07 | 1.624 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.84e-06 | 3.248 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.42e-07 | 0.1375 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3e-09 | 0.1463 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.26e-07 | 0.2926 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.95e-06 | 0.5851 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.11 | 4.731e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.23e-08 | 0.00547 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -9e-08 | 0.5503 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | 1.24e-08 | 0.01767 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -7.8e-08 | 0.1604 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 8.075 | 8.075 | -5.59e-07 | 0.4037 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | 9.5e-08 | 0.3143 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 9.067 | 9.067 | 6.51e-07 | 0.4534 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 14.48 | 14.48 | -8.5e-07 | 0.724 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.99e-09 | 0.002762 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.756 | 2.756 | 2.99e-07 | 0.1378 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.456 | 5.456 | 2.71e-07 | 0.2728 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 22.01 | 22.01 | 2.22e-06 | 1.1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 44.01 | 44.01 | -6.42e-06 | 2.201 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.763 | 2.763 | 3.03e-07 | 0.1382 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.765 | 6.765 | -2.02e-07 | 0.3383 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 6.87 | 6.87 | 1.55e-07 | 0.3435 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 0.05522 | -2.65e-09 | 0.002761 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 0.2188 | -4.45e-08 | 0.01094 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 0.4376 | 2e-08 | 0.02188 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 0.8756 | -3.04e-08 | 0.04378 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 2.75 | 2.75 | 1.55e-07 | 0.1375 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 5.469 | -9.3e-08 | 0.2734 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 10.88 | 3.93e-06 | 0.5441 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 21.76 | -3.74e-06 | 1.088 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 43.53 | 2.91e-06 | 2.176 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.002708 | 0.002708 | -1.46e-10 | 0.0001354 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | 3.48e-07 | 0.4061 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 5.4e-08 | 0.217 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -3e-08 | 0.2129 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -8.7e-07 | 0.5516 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | 2.9e-06 | 2.176 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 7.177 | 7.177 | 3.31e-07 | 0.3589 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | -1.05e-07 | 0.3143 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 6.489 | 6.489 | -9.23e-07 | 0.3245 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 6.897 | 6.897 | 1e-07 | 0.3449 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.49e-07 | 0.1354 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 4.461 | 4.461 | -5.77e-07 | 0.223 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.869 | 4.869 | -1.12e-07 | 0.2435 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 8.68 | 8.68 | -9.26e-07 | 0.434 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 17.36 | 17.36 | -3.53e-06 | 0.868 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.75 | 2.75 | -3.59e-07 | 0.1375 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 8.364 | 8.364 | -3.36e-07 | 0.4182 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 4.309 | 4.309 | -7.1e-08 | 0.2155 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 5.297 | -4.13e-07 | 0.2649 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 16.24 | 2.77e-06 | 0.812 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 32.48 | -3.2e-07 | 1.624 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 64.96 | 1.84e-06 | 3.248 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 2.75 | 2.75 | 1.42e-07 | 0.1375 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 2.817 | 3.61e-07 | 0.1409 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 2.927 | -3e-09 | 0.1463 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 5.851 | -1.26e-07 | 0.2926 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 11.7 | 11.7 | -1.95e-06 | 0.5851 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.463e+07 | 9.463e+07 | -2.11 | 4.731e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_8 (A=0 SLEEP=1) total against the reference: STA 22.01 pW, SPICE 22.01 pW, error 4.403e-05 pW against 1.1 pW.
- Unmodified library: v1 isobufsrc_8 (A=0 SLEEP=1) unmodified against the reference: STA 22.01 pW, SPICE 22.01 pW, error 4.403e-05 pW against 1.1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 2.811 pW, SPICE 2.811 pW, error -5.829e-05 pW against 0.1405 pW.
- View against the states' booking: v0 clkbufkapwr_4 (A=0) KAPWR against the states' booking: STA 10.88 pW, SPICE 10.88 pW, error 3.93e-06 pW against 0.5441 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 0.002708 pW
- lpflow_clkinvkapwr_1 A=0: 0.05522 pW
- lpflow_clkinvkapwr_16 A=0: 0.8756 pW
- lpflow_clkinvkapwr_2 A=0: 0.1094 pW
- lpflow_clkinvkapwr_4 A=0: 0.2188 pW
- lpflow_clkinvkapwr_8 A=0: 0.4376 pW
- lpflow_decapkapwr_12 always: 7.2e-32 pW
- lpflow_decapkapwr_3 always: -1.262e-25 pW
- lpflow_decapkapwr_4 always: 2.462e-16 pW
- lpflow_decapkapwr_6 always: -3.6e-32 pW
- lpflow_decapkapwr_8 always: 7.2e-33 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.3534 pW
