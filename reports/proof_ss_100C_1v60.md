# Proof at ss_100C_1v60

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_100C_1v60/char.lib |
| VPWR | build/proof/ss_100C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_100C_1v60/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_100C_1v60/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_100C_1v60/view_VPWRIN.lib |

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
The largest difference between the device bulk currents and I(VPB) was -8.6e-21 A (I(VPB) 6.507e-12 A), and between the supply side and the ground side 9.56e-05 pW (ground side 42.37 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 13.06 | 13.06 | -1.71e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 9.261 | 9.261 | -3.08e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 41.11 | 41.11 | 1.569e-06 | 2.056 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 15.63 | 15.63 | -2.293e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 5.483 | 5.483 | 6.087e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 4.867 | 4.867 | 7.1e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 31.38 | 31.38 | -8.671e-06 | 1.569 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 58.25 | 58.25 | 6.625e-05 | 2.913 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 6.313 | 6.313 | -5.145e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 8.099 | 8.099 | -3.932e-08 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 11 | 11 | 1.813e-06 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v0 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 12.3 | 12.3 | -6.894e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 9.277 | 9.277 | -7.288e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 45.43 | 45.43 | 5.127e-06 | 2.271 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 21.15 | 21.15 | 4.131e-06 | 1.057 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 5.162 | 5.162 | 3.322e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 4.583 | 4.583 | 8.184e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 21.4 | 21.4 | -1.536e-05 | 1.07 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 42.37 | 42.37 | 9.201e-05 | 2.119 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 6.336 | 6.336 | -5.748e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 8.183 | 8.183 | -1.341e-06 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 8.067 | 8.067 | 1.87e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v1 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 9.08 | 9.08 | -1.177e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 41.87 | 41.87 | 1.942e-06 | 2.093 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 15.78 | 15.78 | 4.585e-06 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 13.15 | 13.15 | -2.829e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 7.409 | 7.409 | -7.393e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 11.37 | 11.37 | 4.85e-06 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 10.98 | 10.98 | -2.615e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v2 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 16.62 | 16.62 | -2.845e-08 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 5.521 | 5.521 | 4.603e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 63.71 | 63.71 | -4.098e-07 | 3.186 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 21.14 | 21.14 | -1.331e-06 | 1.057 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 6.786 | 6.786 | -2.408e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 11.31 | 11.31 | -8.467e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 16 | 16 | 4.459e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 32.01 | 32.01 | -4.982e-06 | 1.6 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 9.733 | 9.733 | 1.867e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 8.209 | 8.209 | 2.682e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 11.93 | 11.93 | 3.73e-06 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v3 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 12.3 | 12.3 | -6.894e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 9.08 | 9.08 | -1.177e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 45.43 | 45.43 | 5.127e-06 | 2.271 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 15.63 | 15.63 | 8.121e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 2.726e-06 | 1.816 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.77e-06 | 1.817 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 3.59e-06 | 1.979 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 5.162 | 5.162 | 3.322e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 4.583 | 4.583 | 8.184e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 21.4 | 21.4 | -1.536e-05 | 1.07 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 42.37 | 42.37 | 9.201e-05 | 2.119 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 6.336 | 6.336 | -5.748e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 8.183 | 8.183 | -1.341e-06 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 8.067 | 8.067 | 1.87e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v4 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 9.277 | 9.277 | -7.288e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 41.87 | 41.87 | 1.942e-06 | 2.093 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 21.86 | 21.86 | -5.51e-06 | 1.093 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -4.396e-06 | 1.93 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -2.356e-06 | 2.143 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -4.048e-06 | 2.667 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 13.15 | 13.15 | -2.829e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 7.409 | 7.409 | -7.393e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 11.37 | 11.37 | 4.85e-06 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 10.98 | 10.98 | -2.615e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v5 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 13.06 | 13.06 | -1.71e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 9.261 | 9.261 | -3.08e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 41.11 | 41.11 | 6.693e-07 | 2.056 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 15.63 | 15.63 | -2.293e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 5.483 | 5.483 | 6.087e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 4.867 | 4.867 | 7.1e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 31.38 | 31.38 | -8.671e-06 | 1.569 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 58.25 | 58.25 | 6.625e-05 | 2.913 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 6.313 | 6.313 | -5.145e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 8.099 | 8.099 | -3.932e-08 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 11 | 11 | 1.813e-06 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v0 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 12.3 | 12.3 | -6.894e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 9.277 | 9.277 | -7.288e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 45.43 | 45.43 | 5.127e-06 | 2.271 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 21.15 | 21.15 | 4.131e-06 | 1.057 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 5.162 | 5.162 | 3.322e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 4.583 | 4.583 | 8.184e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 21.4 | 21.4 | -1.536e-05 | 1.07 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 42.37 | 42.37 | 9.201e-05 | 2.119 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 6.336 | 6.336 | -5.748e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 8.183 | 8.183 | -1.341e-06 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 8.067 | 8.067 | 1.87e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v1 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 9.08 | 9.08 | -1.177e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 41.87 | 41.87 | 2.742e-06 | 2.093 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 15.78 | 15.78 | 4.585e-06 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 13.15 | 13.15 | -2.829e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 7.409 | 7.409 | -7.393e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 11.37 | 11.37 | 4.85e-06 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 10.98 | 10.98 | -2.615e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v2 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 16.62 | 16.62 | -2.845e-08 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 5.521 | 5.521 | 4.603e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 63.71 | 63.71 | -3.91e-06 | 3.186 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 21.14 | 21.14 | -1.331e-06 | 1.057 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 6.786 | 6.786 | -2.408e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 11.31 | 11.31 | -8.467e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 16 | 16 | 4.459e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 32.01 | 32.01 | -4.982e-06 | 1.6 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 9.733 | 9.733 | 1.867e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 8.209 | 8.209 | 2.682e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 11.93 | 11.93 | 3.73e-06 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v3 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 1.46 | 1.46 | -1.004e-07 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 12.3 | 12.3 | -6.894e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 9.08 | 9.08 | -1.177e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 45.43 | 45.43 | 5.127e-06 | 2.271 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 15.63 | 15.63 | 8.121e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 36.33 | 3.346e-06 | 1.816 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 36.34 | -3.15e-06 | 1.817 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 39.57 | 39.57 | 4.11e-06 | 1.979 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 5.162 | 5.162 | 3.322e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 4.583 | 4.583 | 8.184e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 21.4 | 21.4 | -1.536e-05 | 1.07 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 42.37 | 42.37 | 9.201e-05 | 2.119 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 6.336 | 6.336 | -5.748e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 8.183 | 8.183 | -1.341e-06 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 8.067 | 8.067 | 1.87e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.667 | 1.667 | -1.405e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 2.919 | 2.919 | -2.109e-07 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 5.839 | 5.839 | -4.217e-07 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 12.32 | 12.32 | 8.836e-07 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 6.807 | 6.807 | -4.388e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 4.888 | 4.888 | -6.798e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 8.16 | 8.16 | 1.574e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 14.41 | 14.41 | -5.026e-06 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v4 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.745 | 1.745 | 2.694e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 7.071 | 7.071 | 1.915e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 9.277 | 9.277 | -7.288e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 41.87 | 41.87 | 2.742e-06 | 2.093 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 21.86 | 21.86 | -5.51e-06 | 1.093 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.6 | 38.6 | -3.516e-06 | 1.93 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 42.87 | -1.476e-06 | 2.143 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 53.35 | 53.35 | -3.168e-06 | 2.667 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 13.15 | 13.15 | -2.829e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 7.409 | 7.409 | -7.393e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 11.37 | 11.37 | 4.85e-06 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 10.98 | 10.98 | -2.615e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 3.286 | 3.286 | 5.076e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 9.709 | 9.709 | -6.031e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 19.2 | 19.2 | -5.616e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v5 | clkbufkapwr_1 | A=1 | 6.807 | 6.807 | -7.133e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 5.253 | 5.253 | -1.386e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 6.754 | 6.754 | 3.144e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 9.075 | 9.075 | -1.045e-06 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 18.15 | 18.15 | -5.53e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -3.199e-30 | 3.199e-30 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -3.2e-29 | 3.2e-29 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1.004e-07 | 0.07298 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.71e-07 | 0.6529 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 9.261 | 9.261 | -3.613e-07 | 0.4631 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.785e-06 | 0.615 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.132e-06 | 1.441 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 15.63 | 15.63 | -2.45e-06 | 0.7814 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 5.483 | 5.483 | 6.086e-08 | 0.2741 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 4.867 | 4.867 | 7.1e-08 | 0.2434 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 31.38 | 31.38 | -5.338e-06 | 1.569 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 58.25 | 58.25 | -1.919e-06 | 2.913 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 6.313 | 6.313 | -6.192e-07 | 0.3156 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 8.099 | 8.099 | -1.127e-07 | 0.405 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 11 | 11 | 1.813e-06 | 0.5498 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.405e-07 | 0.08333 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.109e-07 | 0.146 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.217e-07 | 0.2919 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.836e-07 | 0.6159 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.388e-08 | 0.3404 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.798e-08 | 0.2444 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.574e-08 | 0.408 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.026e-06 | 0.7203 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.694e-07 | 0.08726 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.915e-07 | 0.3535 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.839e-06 | 0.615 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.277 | 9.277 | -7.288e-08 | 0.4639 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 4.013e-06 | 0.8308 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.078e-06 | 1.441 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 21.15 | 21.15 | 4.043e-06 | 1.057 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 5.162 | 5.162 | 2.002e-07 | 0.2581 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 4.583 | 4.583 | 1.182e-07 | 0.2292 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 21.4 | 21.4 | -2.644e-06 | 1.07 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 42.37 | 42.37 | -3.585e-06 | 2.119 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 6.336 | 6.336 | -5.748e-07 | 0.3168 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 8.183 | 8.183 | -1.493e-06 | 0.4092 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 8.067 | 8.067 | 1.87e-07 | 0.4034 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.076e-07 | 0.1643 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.031e-07 | 0.4855 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.616e-07 | 0.9602 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.133e-08 | 0.3404 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.386e-07 | 0.2626 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.144e-07 | 0.3377 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1.004e-07 | 0.07298 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 9.08 | 9.08 | -2.831e-07 | 0.454 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.71e-07 | 0.6529 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 28.81 | 28.81 | 2.113e-06 | 1.441 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 15.78 | 15.78 | 4.585e-06 | 0.7889 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 13.15 | 13.15 | -2.829e-07 | 0.6577 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 7.409 | 7.409 | -8.139e-07 | 0.3705 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 11.37 | 11.37 | 4.85e-06 | 0.5683 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 10.98 | 10.98 | -2.477e-07 | 0.549 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.405e-07 | 0.08333 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.109e-07 | 0.146 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.217e-07 | 0.2919 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.836e-07 | 0.6159 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.388e-08 | 0.3404 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.798e-08 | 0.2444 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.574e-08 | 0.408 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.026e-06 | 0.7203 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.694e-07 | 0.08726 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.915e-07 | 0.3535 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 3.904e-06 | 0.8308 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 5.521 | 5.521 | 4.604e-08 | 0.2761 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 18.15 | 18.15 | 6.748e-07 | 0.9075 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 21.14 | 21.14 | -1.42e-06 | 1.057 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 6.786 | 6.786 | -1.575e-07 | 0.3393 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 11.31 | 11.31 | -3.247e-07 | 0.5656 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 16 | 16 | 4.459e-06 | 0.8002 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 32.01 | 32.01 | -4.982e-06 | 1.6 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 9.733 | 9.733 | 1.867e-07 | 0.4867 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 8.209 | 8.209 | 2.682e-07 | 0.4104 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 11.93 | 11.93 | 3.574e-06 | 0.5964 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.076e-07 | 0.1643 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.031e-07 | 0.4855 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.616e-07 | 0.9602 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.133e-08 | 0.3404 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.386e-07 | 0.2626 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.144e-07 | 0.3377 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1.004e-07 | 0.07298 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.839e-06 | 0.615 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 9.08 | 9.08 | -2.831e-07 | 0.454 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 4.013e-06 | 0.8308 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.078e-06 | 1.441 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 15.63 | 15.63 | 1.305e-06 | 0.7813 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.726e-06 | 1.732 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.634e-06 | 1.894 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.352e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 5.162 | 5.162 | 2.002e-07 | 0.2581 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 4.583 | 4.583 | 1.182e-07 | 0.2292 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 21.4 | 21.4 | -2.644e-06 | 1.07 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 42.37 | 42.37 | -3.585e-06 | 2.119 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 6.336 | 6.336 | -5.748e-07 | 0.3168 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 8.183 | 8.183 | -1.493e-06 | 0.4092 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 8.067 | 8.067 | 1.87e-07 | 0.4034 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.405e-07 | 0.08333 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.109e-07 | 0.146 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.217e-07 | 0.2919 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.836e-07 | 0.6159 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.388e-08 | 0.3404 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.798e-08 | 0.2444 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.574e-08 | 0.408 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.026e-06 | 0.7203 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.147e-06 | 1.441 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.694e-07 | 0.08726 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.915e-07 | 0.3535 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.085e-06 | 2.278 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.277 | 9.277 | -7.288e-08 | 0.4639 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.71e-07 | 0.6529 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 28.81 | 28.81 | 2.113e-06 | 1.441 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 21.86 | 21.86 | -5.358e-06 | 1.093 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.313e-06 | 2.474 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.357e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 13.15 | 13.15 | -2.829e-07 | 0.6577 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 23.58 | 23.58 | 3.988e-06 | 1.179 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 86.62 | 86.62 | -5.746e-06 | 4.331 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 173.2 | 173.2 | 3.071e-05 | 8.662 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 7.409 | 7.409 | -8.139e-07 | 0.3705 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 11.37 | 11.37 | 4.85e-06 | 0.5683 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 10.98 | 10.98 | -2.477e-07 | 0.549 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.076e-07 | 0.1643 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.031e-07 | 0.4855 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.616e-07 | 0.9602 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.869e-06 | 1.97 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.133e-08 | 0.3404 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.386e-07 | 0.2626 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.144e-07 | 0.3377 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 1.588e-16 | -1.588e-16 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -1.72e-25 | 1.72e-25 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -2.595e-17 | 2.595e-17 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 1.297e-18 | -1.297e-18 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 1.389e-18 | -1.389e-18 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.548 | 1.395e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1e-07 | 0.07298 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.7e-07 | 0.6529 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 9.261 | 9.261 | -3.61e-07 | 0.4631 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.76e-06 | 0.615 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.13e-06 | 1.441 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 15.63 | 15.63 | -1.91e-06 | 0.7814 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 5.483 | 5.483 | 6.1e-08 | 0.2741 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 4.867 | 4.867 | 7.1e-08 | 0.2434 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 31.38 | 31.38 | -5.43e-06 | 1.569 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 58.25 | 58.25 | -4.33e-06 | 2.913 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 6.313 | 6.313 | -4.56e-07 | 0.3156 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 8.099 | 8.099 | -1.06e-07 | 0.405 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 11 | 11 | 1.81e-06 | 0.5498 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.41e-07 | 0.08333 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.11e-07 | 0.146 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.22e-07 | 0.2919 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.8e-07 | 0.6159 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.4e-08 | 0.3404 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.8e-08 | 0.2444 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.6e-08 | 0.408 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.03e-06 | 0.7203 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.15e-06 | 1.441 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.69e-07 | 0.08726 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.92e-07 | 0.3535 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.77e-06 | 0.615 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.277 | 9.277 | -7.3e-08 | 0.4639 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 4.01e-06 | 0.8308 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.08e-06 | 1.441 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 21.15 | 21.15 | 4.04e-06 | 1.057 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 5.162 | 5.162 | 2e-07 | 0.2581 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 4.583 | 4.583 | 1.23e-07 | 0.2292 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 21.4 | 21.4 | -2.38e-06 | 1.07 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 42.37 | 42.37 | -3.2e-06 | 2.119 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 6.336 | 6.336 | -5.75e-07 | 0.3168 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 8.183 | 8.183 | -1.177e-06 | 0.4092 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 8.067 | 8.067 | 1.87e-07 | 0.4034 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.08e-07 | 0.1643 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.03e-07 | 0.4855 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.6e-07 | 0.9602 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.87e-06 | 1.97 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.1e-08 | 0.3404 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.39e-07 | 0.2626 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.14e-07 | 0.3377 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.55 | 1.395e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1e-07 | 0.07298 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.08e-06 | 2.278 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 9.08 | 9.08 | -2.77e-07 | 0.454 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.7e-07 | 0.6529 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 28.81 | 28.81 | 2.11e-06 | 1.441 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 15.78 | 15.78 | 4.58e-06 | 0.7889 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 13.15 | 13.15 | -2.8e-07 | 0.6577 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 23.58 | 23.58 | 3.99e-06 | 1.179 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 86.62 | 86.62 | -5.75e-06 | 4.331 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 173.2 | 173.2 | 3.07e-05 | 8.662 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 7.409 | 7.409 | -5.64e-07 | 0.3705 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 11.37 | 11.37 | 4.85e-06 | 0.5683 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 10.98 | 10.98 | -2.5e-07 | 0.549 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.41e-07 | 0.08333 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.11e-07 | 0.146 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.22e-07 | 0.2919 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.8e-07 | 0.6159 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.4e-08 | 0.3404 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.8e-08 | 0.2444 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.6e-08 | 0.408 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.03e-06 | 0.7203 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.15e-06 | 1.441 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.69e-07 | 0.08726 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.92e-07 | 0.3535 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 4.03e-06 | 0.8308 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 5.521 | 5.521 | 4.6e-08 | 0.2761 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.08e-06 | 2.278 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 18.15 | 18.15 | 6.7e-07 | 0.9075 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 21.14 | 21.14 | -1.37e-06 | 1.057 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 6.786 | 6.786 | -1.5e-07 | 0.3393 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 11.31 | 11.31 | -3.7e-07 | 0.5656 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 16 | 16 | 4.46e-06 | 0.8002 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 32.01 | 32.01 | -4.98e-06 | 1.6 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 9.733 | 9.733 | 1.87e-07 | 0.4867 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 8.209 | 8.209 | 2.68e-07 | 0.4104 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 11.93 | 11.93 | 3.58e-06 | 0.5964 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.08e-07 | 0.1643 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.03e-07 | 0.4855 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.6e-07 | 0.9602 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.87e-06 | 1.97 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.1e-08 | 0.3404 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.39e-07 | 0.2626 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.14e-07 | 0.3377 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.55 | 1.395e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 1.46 | 1.46 | -1e-07 | 0.07298 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 12.3 | 12.3 | -2.77e-06 | 0.615 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 9.08 | 9.08 | -2.77e-07 | 0.454 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 16.62 | 16.62 | 4.01e-06 | 0.8308 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 28.81 | 28.81 | 2.08e-06 | 1.441 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 15.63 | 15.63 | 1.33e-06 | 0.7813 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 34.64 | 34.64 | 2.77e-06 | 1.732 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 34.65 | 34.65 | -3.73e-06 | 1.732 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 37.88 | 37.88 | 3.63e-06 | 1.894 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.687 | 1.687 | -4.4e-08 | 0.08437 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 5.162 | 5.162 | 2e-07 | 0.2581 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 4.583 | 4.583 | 1.23e-07 | 0.2292 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 21.4 | 21.4 | -2.38e-06 | 1.07 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 42.37 | 42.37 | -3.2e-06 | 2.119 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 6.336 | 6.336 | -5.75e-07 | 0.3168 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 8.183 | 8.183 | -1.177e-06 | 0.4092 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 8.067 | 8.067 | 1.87e-07 | 0.4034 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 1.667 | -1.41e-07 | 0.08333 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 2.919 | -2.11e-07 | 0.146 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 5.839 | -4.22e-07 | 0.2919 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 12.32 | 8.8e-07 | 0.6159 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 6.807 | -4.4e-08 | 0.3404 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 4.888 | -6.8e-08 | 0.2444 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 8.16 | 8.16 | 1.6e-08 | 0.408 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 14.41 | -5.03e-06 | 0.7203 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 28.81 | 2.15e-06 | 1.441 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.745 | 1.745 | 2.69e-07 | 0.08726 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 7.071 | 1.92e-07 | 0.3535 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 45.56 | 45.56 | -1.08e-06 | 2.278 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.277 | 9.277 | -7.3e-08 | 0.4639 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 13.06 | 13.06 | -1.7e-07 | 0.6529 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 28.81 | 28.81 | 2.11e-06 | 1.441 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 21.86 | 21.86 | -5.31e-06 | 1.093 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 34.73 | 34.73 | -3.66e-06 | 1.736 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 39 | 39 | -1.62e-06 | 1.95 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 49.48 | 49.48 | -3.31e-06 | 2.474 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.87 | 3.87 | -7.36e-07 | 0.1935 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 13.15 | 13.15 | -2.8e-07 | 0.6577 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 23.58 | 23.58 | 3.99e-06 | 1.179 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 86.62 | 86.62 | -5.75e-06 | 4.331 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 173.2 | 173.2 | 3.07e-05 | 8.662 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 7.409 | 7.409 | -5.64e-07 | 0.3705 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 11.37 | 11.37 | 4.85e-06 | 0.5683 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 10.98 | 10.98 | -2.5e-07 | 0.549 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 3.286 | 5.08e-07 | 0.1643 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 9.709 | -6.03e-07 | 0.4855 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 19.2 | 19.2 | -5.6e-07 | 0.9602 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 39.39 | -1.87e-06 | 1.97 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 6.807 | -7.1e-08 | 0.3404 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 5.253 | -1.39e-07 | 0.2626 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 6.754 | 3.14e-07 | 0.3377 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 9.075 | -1.045e-06 | 0.4538 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 18.15 | -5.53e-06 | 0.9075 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.791e+07 | 2.791e+07 | 1.55 | 1.395e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_16 (A=0 SLEEP=1) total against the reference: STA 42.37 pW, SPICE 42.37 pW, error 9.201e-05 pW against 2.119 pW.
- Unmodified library: v1 isobufsrc_16 (A=0 SLEEP=1) unmodified against the reference: STA 42.37 pW, SPICE 42.37 pW, error 9.201e-05 pW against 2.119 pW.
- View against the reference: v2 inputiso0p_1 (A=1 SLEEP=0) VPWR against the reference: STA 11.37 pW, SPICE 11.37 pW, error 4.85e-06 pW against 0.5683 pW.
- View against the states' booking: v2 inputiso0p_1 (A=1 SLEEP=0) VPWR against the states' booking: STA 11.37 pW, SPICE 11.37 pW, error 4.85e-06 pW against 0.5683 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_decapkapwr_12 always: -3.2e-29 pW
- lpflow_decapkapwr_3 always: 0 pW
- lpflow_decapkapwr_4 always: -3.2e-29 pW
- lpflow_decapkapwr_6 always: 0 pW
- lpflow_decapkapwr_8 always: -3.199e-30 pW
