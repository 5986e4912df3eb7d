# Proof at ff_100C_1v65

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_100C_1v65/char.lib |
| VPWR | build/proof/ff_100C_1v65/view_VPWR.lib |
| KAPWR | build/proof/ff_100C_1v65/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_100C_1v65/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_100C_1v65/view_VPWRIN.lib |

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
The largest difference between the device bulk currents and I(VPB) was 4.73e-21 A (I(VPB) 6.396e-12 A), and between the supply side and the ground side 0.000118 pW (ground side 426 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 68.09 | 68.09 | -1.696e-05 | 3.405 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 4280 | 4280 | -0.0004411 | 214 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 796 | 796 | 2.885e-05 | 39.8 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 289.1 | 289.1 | 3.545e-05 | 14.46 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 538.9 | 538.9 | 2.116e-05 | 26.95 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1348 | 1348 | 0.0001233 | 67.41 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 2692 | 2692 | -0.0004452 | 134.6 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 260.8 | 260.8 | -4.06e-05 | 13.04 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 317.5 | 317.5 | 2.813e-05 | 15.87 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 146.5 | 146.5 | 3.736e-05 | 7.326 | pass |
| v0 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v0 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v0 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v0 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v0 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v0 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v0 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v0 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v0 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 110.9 | 110.9 | 1.354e-05 | 5.544 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 5049 | 5049 | 0.0005213 | 252.4 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 363.7 | 363.7 | -1.289e-05 | 18.18 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 50.55 | 50.55 | -3.008e-07 | 2.528 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 65.9 | 65.9 | 2.273e-06 | 3.295 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 214.9 | 214.9 | -2.442e-05 | 10.75 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 426 | 426 | 0.0001487 | 21.3 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 319.4 | 319.4 | 2.599e-05 | 15.97 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v1 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v1 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v1 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v1 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v1 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v1 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v1 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v1 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v1 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 101.9 | 101.9 | 3.409e-05 | 5.097 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 5230 | 5230 | 0.0006394 | 261.5 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 954.3 | 954.3 | -6.213e-05 | 47.71 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 283.7 | 283.7 | -2.647e-05 | 14.18 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 102.9 | 102.9 | -5.416e-06 | 5.146 | pass |
| v2 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v2 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v2 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v2 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v2 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v2 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v2 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v2 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v2 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 880 | 880 | 1.437e-05 | 44 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 322.2 | 322.2 | -4.11e-05 | 16.11 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2210 | 2210 | 7.888e-05 | 110.5 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 322.1 | 322.1 | 5.284e-05 | 16.1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 216.9 | 216.9 | -3.645e-05 | 10.84 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 374.5 | 374.5 | 1.395e-05 | 18.72 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 2521 | 2521 | -0.000552 | 126 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 5042 | 5042 | -0.000224 | 252.1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 168.9 | 168.9 | -5.239e-05 | 8.443 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 348.6 | 348.6 | -6.362e-06 | 17.43 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 161.6 | 161.6 | 4.84e-05 | 8.078 | pass |
| v3 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v3 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v3 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v3 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v3 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v3 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v3 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v3 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v3 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 110.9 | 110.9 | 1.354e-05 | 5.544 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 101.9 | 101.9 | 3.409e-05 | 5.097 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 5049 | 5049 | 0.0005213 | 252.4 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 705.5 | 705.5 | -8.358e-06 | 35.27 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -8.626e-05 | 33.32 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 9.117e-06 | 49.15 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.0001066 | 74.36 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 50.55 | 50.55 | -3.008e-07 | 2.528 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 65.9 | 65.9 | 2.273e-06 | 3.295 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 214.9 | 214.9 | -2.442e-05 | 10.75 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 426 | 426 | 0.0001487 | 21.3 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 319.4 | 319.4 | 2.599e-05 | 15.97 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v4 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v4 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v4 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v4 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v4 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v4 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v4 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v4 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v4 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 5230 | 5230 | 0.0006394 | 261.5 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 377.3 | 377.3 | 1.985e-05 | 18.86 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -4.142e-05 | 44.31 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | 1.956e-06 | 46.8 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -1.297e-05 | 51.89 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 283.7 | 283.7 | -2.647e-05 | 14.18 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 102.9 | 102.9 | -5.416e-06 | 5.146 | pass |
| v5 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v5 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v5 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v5 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v5 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v5 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v5 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v5 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v5 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 68.09 | 68.09 | -1.696e-05 | 3.405 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 4280 | 4280 | -0.0006311 | 214 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 796 | 796 | 2.885e-05 | 39.8 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 289.1 | 289.1 | 3.545e-05 | 14.46 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 538.9 | 538.9 | 2.116e-05 | 26.95 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1348 | 1348 | 0.0001233 | 67.41 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 2692 | 2692 | -0.0004452 | 134.6 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 260.8 | 260.8 | -4.06e-05 | 13.04 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 317.5 | 317.5 | 2.813e-05 | 15.87 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 146.5 | 146.5 | 3.736e-05 | 7.326 | pass |
| v0 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v0 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v0 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v0 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v0 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v0 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v0 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v0 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v0 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v0 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 110.9 | 110.9 | 1.354e-05 | 5.544 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 5049 | 5049 | 0.0005173 | 252.4 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 363.7 | 363.7 | -1.289e-05 | 18.18 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 50.55 | 50.55 | -3.008e-07 | 2.528 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 65.9 | 65.9 | 2.273e-06 | 3.295 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 214.9 | 214.9 | -2.442e-05 | 10.75 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 426 | 426 | 0.0001487 | 21.3 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 319.4 | 319.4 | 2.599e-05 | 15.97 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v1 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v1 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v1 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v1 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v1 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v1 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v1 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v1 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v1 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 101.9 | 101.9 | 3.409e-05 | 5.097 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 5230 | 5230 | 0.0006294 | 261.5 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 954.3 | 954.3 | -6.213e-05 | 47.71 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 283.7 | 283.7 | -2.647e-05 | 14.18 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 102.9 | 102.9 | -5.416e-06 | 5.146 | pass |
| v2 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v2 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v2 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v2 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v2 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v2 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v2 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v2 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v2 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v2 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 880 | 880 | 1.437e-05 | 44 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 322.2 | 322.2 | -4.11e-05 | 16.11 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2210 | 2210 | 0.0001349 | 110.5 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 322.1 | 322.1 | 5.284e-05 | 16.1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 216.9 | 216.9 | -3.645e-05 | 10.84 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 374.5 | 374.5 | 1.395e-05 | 18.72 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 2521 | 2521 | -0.000552 | 126 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 5042 | 5042 | -0.000224 | 252.1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 168.9 | 168.9 | -5.239e-05 | 8.443 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 348.6 | 348.6 | -6.362e-06 | 17.43 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 161.6 | 161.6 | 4.84e-05 | 8.078 | pass |
| v3 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v3 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v3 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v3 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v3 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v3 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v3 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v3 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v3 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 110.9 | 110.9 | 1.354e-05 | 5.544 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 101.9 | 101.9 | 3.409e-05 | 5.097 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 5049 | 5049 | 0.0005173 | 252.4 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 705.5 | 705.5 | -8.358e-06 | 35.27 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 666.4 | -6.186e-05 | 33.32 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 983 | 983 | 3.352e-05 | 49.15 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 1487 | 1487 | 0.00013 | 74.36 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 50.55 | 50.55 | -3.008e-07 | 2.528 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 65.9 | 65.9 | 2.273e-06 | 3.295 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 214.9 | 214.9 | -2.442e-05 | 10.75 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 426 | 426 | 0.0001487 | 21.3 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 319.4 | 319.4 | 2.599e-05 | 15.97 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v4 | clkinvkapwr_1 | A=0 | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v4 | clkinvkapwr_4 | A=0 | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v4 | clkinvkapwr_8 | A=0 | 270.4 | 270.4 | -7.857e-06 | 13.52 | pass |
| v4 | clkinvkapwr_16 | A=0 | 541.4 | 541.4 | 7.21e-06 | 27.07 | pass |
| v4 | clkbufkapwr_1 | A=0 | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v4 | clkbufkapwr_2 | A=0 | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v4 | clkbufkapwr_4 | A=0 | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v4 | clkbufkapwr_8 | A=0 | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v4 | clkbufkapwr_16 | A=0 | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v4 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 5.774 | 5.774 | 1.944e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 5230 | 5230 | 0.0006294 | 261.5 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 377.3 | 377.3 | 1.985e-05 | 18.86 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 886.2 | -6.942e-05 | 44.31 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 936 | 936 | -2.604e-05 | 46.8 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1038 | 1038 | -3.797e-05 | 51.89 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 283.7 | 283.7 | -2.647e-05 | 14.18 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 102.9 | 102.9 | -5.416e-06 | 5.146 | pass |
| v5 | clkinvkapwr_1 | A=1 | 401.6 | 401.6 | 1.016e-05 | 20.08 | pass |
| v5 | clkinvkapwr_4 | A=1 | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v5 | clkinvkapwr_8 | A=1 | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v5 | clkinvkapwr_16 | A=1 | 6051 | 6051 | 3.602e-05 | 302.6 | pass |
| v5 | clkbufkapwr_1 | A=1 | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v5 | clkbufkapwr_2 | A=1 | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v5 | clkbufkapwr_8 | A=1 | 774.6 | 774.6 | -5.953e-06 | 38.73 | pass |
| v5 | clkbufkapwr_16 | A=1 | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v5 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 3.3e-28 | -3.3e-28 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.3e-30 | -3.3e-30 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 6.6e-30 | -6.6e-30 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -1.65e-31 | 1.65e-31 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 68.09 | 68.09 | -1.161e-05 | 3.405 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.931e-05 | 5.544 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 4169 | 4169 | -0.0004442 | 208.4 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 796 | 796 | 2.881e-05 | 39.8 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 289.1 | 289.1 | 3.545e-05 | 14.46 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 538.9 | 538.9 | 2.116e-05 | 26.95 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1348 | 1348 | 0.000136 | 67.41 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 2692 | 2692 | -0.0004393 | 134.6 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 260.8 | 260.8 | -4.22e-05 | 13.04 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 317.5 | 317.5 | 2.751e-05 | 15.87 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 146.5 | 146.5 | 3.736e-05 | 7.326 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.858e-06 | 13.52 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.211e-06 | 27.07 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.944e-08 | 0.2887 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.948e-05 | 5.544 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.639e-05 | 44 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 4169 | 4169 | 0.000507 | 208.4 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 363.7 | 363.7 | -1.296e-05 | 18.18 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 50.55 | 50.55 | -1.614e-07 | 2.528 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 65.9 | 65.9 | -1.673e-06 | 3.295 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 214.9 | 214.9 | -2.286e-05 | 10.75 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 426 | 426 | 3.111e-05 | 21.3 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 319.4 | 319.4 | 2.481e-05 | 15.97 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.015e-05 | 20.08 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.603e-05 | 302.6 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -5.954e-06 | 38.73 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 101.9 | 101.9 | 3.391e-05 | 5.097 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 4169 | 4169 | 0.0002574 | 208.4 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 954.3 | 954.3 | -6.213e-05 | 47.71 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 283.7 | 283.7 | -2.949e-05 | 14.18 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 102.9 | 102.9 | -5.333e-06 | 5.146 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.858e-06 | 13.52 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.211e-06 | 27.07 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.944e-08 | 0.2887 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.685e-05 | 44 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 322.2 | 322.2 | -4.11e-05 | 16.11 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1549 | 1549 | 0.0001444 | 77.46 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 322.1 | 322.1 | 5.222e-05 | 16.1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 216.9 | 216.9 | -3.647e-05 | 10.84 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 374.5 | 374.5 | 2.22e-05 | 18.72 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 2521 | 2521 | -0.000552 | 126 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 5042 | 5042 | -0.000224 | 252.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 168.9 | 168.9 | -5.239e-05 | 8.443 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 348.6 | 348.6 | -6.362e-06 | 17.43 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 161.6 | 161.6 | 4.816e-05 | 8.078 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.015e-05 | 20.08 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.603e-05 | 302.6 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -5.954e-06 | 38.73 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.936e-06 | 3.38 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.948e-05 | 5.544 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 101.9 | 101.9 | 3.391e-05 | 5.097 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.639e-05 | 44 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 4169 | 4169 | 0.000507 | 208.4 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 705.5 | 705.5 | -8.57e-06 | 35.27 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.492e-05 | 31.58 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.045e-05 | 47.41 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.0001079 | 72.62 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.336e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 50.55 | 50.55 | -1.614e-07 | 2.528 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 65.9 | 65.9 | -1.673e-06 | 3.295 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 214.9 | 214.9 | -2.286e-05 | 10.75 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 426 | 426 | 3.111e-05 | 21.3 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 290 | 290 | -7.018e-06 | 14.5 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 319.4 | 319.4 | 2.481e-05 | 15.97 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 381.5 | 381.5 | -4.931e-05 | 19.08 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.846e-07 | 1.738 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.107e-05 | 6.76 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.858e-06 | 13.52 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.211e-06 | 27.07 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.918e-05 | 10.64 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.127e-05 | 26.95 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.0005302 | 52.16 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.0002075 | 104.2 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.0004251 | 208.4 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.944e-08 | 0.2887 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.147e-05 | 37.93 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.555e-05 | 33.05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 111.7 | 111.7 | 2.976e-05 | 5.585 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 4169 | 4169 | 0.0002574 | 208.4 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 377.3 | 377.3 | 1.965e-05 | 18.86 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.945e-05 | 31.59 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.607e-05 | 34.08 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.099e-05 | 39.16 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.803e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 161.1 | 161.1 | -1.322e-05 | 8.057 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 262.8 | 262.8 | 1.636e-05 | 13.14 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1317 | 1317 | -0.0001616 | 65.86 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2635 | 2635 | -0.0003233 | 131.7 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 283.7 | 283.7 | -2.949e-05 | 14.18 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 203.6 | 203.6 | -1.077e-05 | 10.18 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 102.9 | 102.9 | -5.333e-06 | 5.146 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.015e-05 | 20.08 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.0003012 | 75.63 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.603e-05 | 302.6 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.193e-05 | 10.64 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.251e-05 | 16.1 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.467e-06 | 19.48 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -5.954e-06 | 38.73 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.0005639 | 77.46 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -7.135e-17 | 7.135e-17 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -1.448e-16 | 1.448e-16 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.264e-16 | 1.264e-16 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -3.275e-17 | 3.275e-17 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 1.165e-17 | -1.165e-17 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.906 | 4.52e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.94e-06 | 3.38 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 68.09 | 68.09 | -1.161e-05 | 3.405 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.95e-05 | 5.544 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 4169 | 4169 | -0.000444 | 208.4 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 796 | 796 | 2.76e-05 | 39.8 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 289.1 | 289.1 | 3.54e-05 | 14.46 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 538.9 | 538.9 | 2.12e-05 | 26.95 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1348 | 1348 | 0.000138 | 67.41 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 2692 | 2692 | -0.000442 | 134.6 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 260.8 | 260.8 | -3.79e-05 | 13.04 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 317.5 | 317.5 | 2.79e-05 | 15.87 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 146.5 | 146.5 | 3.74e-05 | 7.326 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.8e-07 | 1.738 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.11e-05 | 6.76 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.9e-06 | 13.52 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.2e-06 | 27.07 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.92e-05 | 10.64 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.13e-05 | 26.95 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.00053 | 52.16 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.000208 | 104.2 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.000425 | 208.4 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.9e-08 | 0.2887 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.15e-05 | 37.93 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.94e-05 | 5.544 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 111.7 | 111.7 | 2.98e-05 | 5.585 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.69e-05 | 44 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 4169 | 4169 | 0.000507 | 208.4 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 363.7 | 363.7 | -1.29e-05 | 18.18 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 50.55 | 50.55 | -2.1e-07 | 2.528 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 65.9 | 65.9 | -1.71e-06 | 3.295 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 214.9 | 214.9 | -2.26e-05 | 10.75 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 426 | 426 | 3.11e-05 | 21.3 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 290 | 290 | -7e-06 | 14.5 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 319.4 | 319.4 | 2.64e-05 | 15.97 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 381.5 | 381.5 | -4.93e-05 | 19.08 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.02e-05 | 20.08 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.000301 | 75.63 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.6e-05 | 302.6 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.19e-05 | 10.64 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.25e-05 | 16.1 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.5e-06 | 19.48 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -6e-06 | 38.73 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.000564 | 77.46 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.91 | 4.52e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.94e-06 | 3.38 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.56e-05 | 33.05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 101.9 | 101.9 | 3.39e-05 | 5.097 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 4169 | 4169 | 0.000257 | 208.4 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 954.3 | 954.3 | -6.23e-05 | 47.71 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 161.1 | 161.1 | -1.32e-05 | 8.057 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 262.8 | 262.8 | 1.64e-05 | 13.14 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1317 | 1317 | -0.000162 | 65.86 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2635 | 2635 | -0.000323 | 131.7 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 283.7 | 283.7 | -2.92e-05 | 14.18 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 203.6 | 203.6 | -1.08e-05 | 10.18 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 102.9 | 102.9 | -5.3e-06 | 5.146 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.8e-07 | 1.738 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.11e-05 | 6.76 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.9e-06 | 13.52 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.2e-06 | 27.07 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.92e-05 | 10.64 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.13e-05 | 26.95 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.00053 | 52.16 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.000208 | 104.2 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.000425 | 208.4 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.9e-08 | 0.2887 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.15e-05 | 37.93 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.69e-05 | 44 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 322.2 | 322.2 | -4.11e-05 | 16.11 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.56e-05 | 33.05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1549 | 1549 | 0.000144 | 77.46 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 322.1 | 322.1 | 5.22e-05 | 16.1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 216.9 | 216.9 | -3.65e-05 | 10.84 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 374.5 | 374.5 | 1.42e-05 | 18.72 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 2521 | 2521 | -0.000552 | 126 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 5042 | 5042 | -0.000224 | 252.1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 168.9 | 168.9 | -5.24e-05 | 8.443 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 348.6 | 348.6 | -6.4e-06 | 17.43 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 161.6 | 161.6 | 4.81e-05 | 8.078 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.02e-05 | 20.08 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.000301 | 75.63 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.6e-05 | 302.6 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.19e-05 | 10.64 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.25e-05 | 16.1 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.5e-06 | 19.48 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -6e-06 | 38.73 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.000564 | 77.46 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.91 | 4.52e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 67.6 | 67.6 | 4.94e-06 | 3.38 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 110.9 | 110.9 | 1.94e-05 | 5.544 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 101.9 | 101.9 | 3.39e-05 | 5.097 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 880 | 880 | 1.69e-05 | 44 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 4169 | 4169 | 0.000507 | 208.4 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 705.5 | 705.5 | -8.4e-06 | 35.27 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 631.7 | 631.7 | -8.49e-05 | 31.58 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 948.2 | 948.2 | 1.05e-05 | 47.41 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 1452 | 1452 | 0.000108 | 72.62 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 34.79 | 34.79 | -1.34e-06 | 1.739 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 50.55 | 50.55 | -2.1e-07 | 2.528 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 65.9 | 65.9 | -1.71e-06 | 3.295 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 214.9 | 214.9 | -2.26e-05 | 10.75 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 426 | 426 | 3.11e-05 | 21.3 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 290 | 290 | -7e-06 | 14.5 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 319.4 | 319.4 | 2.64e-05 | 15.97 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 381.5 | 381.5 | -4.93e-05 | 19.08 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 34.76 | -6.8e-07 | 1.738 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 135.2 | 5.11e-05 | 6.76 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 270.4 | -7.9e-06 | 13.52 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 541.4 | 7.2e-06 | 27.07 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 212.8 | 2.92e-05 | 10.64 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 539 | 539 | -2.13e-05 | 26.95 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 1043 | 1043 | 0.00053 | 52.16 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 2084 | 2084 | -0.000208 | 104.2 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 4169 | 4169 | -0.000425 | 208.4 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 5.774 | 5.774 | 1.9e-08 | 0.2887 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 758.6 | -1.15e-05 | 37.93 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 660.9 | 660.9 | -6.56e-05 | 33.05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 111.7 | 111.7 | 2.98e-05 | 5.585 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1061 | 1061 | 0.000382 | 53.03 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 4169 | 4169 | 0.000257 | 208.4 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 377.3 | 377.3 | 1.97e-05 | 18.86 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 631.7 | 631.7 | -6.94e-05 | 31.59 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 681.6 | 681.6 | -2.61e-05 | 34.08 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 783.3 | 783.3 | -4.1e-05 | 39.16 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 254.4 | 254.4 | 2.8e-05 | 12.72 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 161.1 | 161.1 | -1.32e-05 | 8.057 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 262.8 | 262.8 | 1.64e-05 | 13.14 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1317 | 1317 | -0.000162 | 65.86 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2635 | 2635 | -0.000323 | 131.7 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 283.7 | 283.7 | -2.92e-05 | 14.18 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 203.6 | 203.6 | -1.08e-05 | 10.18 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 102.9 | 102.9 | -5.3e-06 | 5.146 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 401.6 | 1.02e-05 | 20.08 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 1513 | 1513 | 0.000301 | 75.63 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 3025 | 3025 | 0.00026 | 151.3 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 6051 | 6051 | 3.6e-05 | 302.6 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 212.8 | 4.19e-05 | 10.64 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 321.9 | 2.25e-05 | 16.1 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 389.6 | -9.5e-06 | 19.48 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 774.6 | -6e-06 | 38.73 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 1549 | 1549 | -0.000564 | 77.46 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.04e+07 | 9.04e+07 | -1.91 | 4.52e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 clkbufkapwr_4 (A=0) total against the reference: STA 1043 pW, SPICE 1043 pW, error 0.0005302 pW against 52.16 pW.
- Unmodified library: v0 clkbufkapwr_4 (A=0) unmodified against the reference: STA 1043 pW, SPICE 1043 pW, error 0.0005302 pW against 52.16 pW.
- View against the reference: v0 clkbufkapwr_4 (A=0) KAPWR against the reference: STA 1043 pW, SPICE 1043 pW, error 0.0005302 pW against 52.16 pW.
- View against the states' booking: v0 clkbufkapwr_4 (A=0) KAPWR against the states' booking: STA 1043 pW, SPICE 1043 pW, error 0.00053 pW against 52.16 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_decapkapwr_12 always: -1.65e-31 pW
- lpflow_decapkapwr_3 always: 0 pW
- lpflow_decapkapwr_4 always: 3.3e-28 pW
- lpflow_decapkapwr_6 always: 3.3e-30 pW
- lpflow_decapkapwr_8 always: 6.6e-30 pW
