# Proof at tt_100C_1v80

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/tt_100C_1v80/char.lib |
| VPWR | build/proof/tt_100C_1v80/view_VPWR.lib |
| KAPWR | build/proof/tt_100C_1v80/view_KAPWR.lib |
| LOWLVPWR | build/proof/tt_100C_1v80/view_LOWLVPWR.lib |
| VPWRIN | build/proof/tt_100C_1v80/view_VPWRIN.lib |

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
The largest difference between the device bulk currents and I(VPB) was 9.46e-20 A (I(VPB) 1.017e-11 A), and between the supply side and the ground side 0.000425 pW (ground side 152.6 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 71.34 | 71.34 | -1.683e-06 | 3.567 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 24.5 | 24.5 | -9.774e-07 | 1.225 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 281.5 | 281.5 | -4.427e-05 | 14.08 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 62.06 | 62.06 | -3.962e-06 | 3.103 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 23.14 | 23.14 | 5.629e-07 | 1.157 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 34.07 | 34.07 | -5.838e-07 | 1.704 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 115.4 | 115.4 | 3.701e-05 | 5.77 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 225.8 | 225.8 | 7.529e-05 | 11.29 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 19.93 | 19.93 | 2.194e-06 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 30.22 | 30.22 | -2.695e-06 | 1.511 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 33.56 | 33.56 | -8.818e-07 | 1.678 | pass |
| v0 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v0 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v0 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v0 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v0 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v0 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v0 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v0 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 41.69 | 41.69 | 3.652e-06 | 2.084 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 300 | 300 | -3.998e-05 | 15 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 67.32 | 67.32 | -4.416e-06 | 3.366 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 14.93 | 14.93 | -2.594e-06 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 20.3 | 20.3 | 3.483e-06 | 1.015 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 77.62 | 77.62 | 2.039e-05 | 3.881 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 152.6 | 152.6 | 0.000464 | 7.629 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 27.67 | 27.67 | 2.942e-06 | 1.383 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v1 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v1 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v1 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v1 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v1 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v1 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v1 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v1 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v1 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 22.95 | 22.95 | -3.137e-06 | 1.148 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 311.2 | 311.2 | -4.42e-05 | 15.56 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 67.77 | 67.77 | -1.572e-06 | 3.388 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 40.79 | 40.79 | -2.083e-07 | 2.04 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 24.09 | 24.09 | -3.554e-06 | 1.205 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 31.77 | 31.77 | -1.65e-06 | 1.589 | pass |
| v2 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v2 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v2 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v2 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v2 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v2 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v2 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v2 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 60.18 | 60.18 | 3.028e-06 | 3.009 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 28.52 | 28.52 | -1.817e-06 | 1.426 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 296.5 | 296.5 | -2.258e-05 | 14.82 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 66.07 | 66.07 | -4.304e-06 | 3.303 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 20.83 | 20.83 | 6.12e-07 | 1.041 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 33.31 | 33.31 | 2.271e-06 | 1.665 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 134.3 | 134.3 | 2.455e-05 | 6.714 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 268.6 | 268.6 | -3.39e-05 | 13.43 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 32.5 | 32.5 | -9.085e-07 | 1.625 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 31.91 | 31.91 | -4.927e-06 | 1.595 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 31.86 | 31.86 | -4.901e-06 | 1.593 | pass |
| v3 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v3 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v3 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v3 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v3 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v3 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v3 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v3 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v3 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 41.69 | 41.69 | 3.652e-06 | 2.084 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 22.95 | 22.95 | -3.137e-06 | 1.148 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 300 | 300 | -3.998e-05 | 15 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 60.98 | 60.98 | -3.73e-07 | 3.049 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.478e-05 | 6.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.207e-05 | 6.594 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.814e-05 | 7.938 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 14.93 | 14.93 | -2.594e-06 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 20.3 | 20.3 | 3.483e-06 | 1.015 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 77.62 | 77.62 | 2.039e-05 | 3.881 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 152.6 | 152.6 | 0.000464 | 7.629 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 27.67 | 27.67 | 2.942e-06 | 1.383 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v4 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v4 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v4 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v4 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v4 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v4 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v4 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v4 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 311.2 | 311.2 | -4.42e-05 | 15.56 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 71.13 | 71.13 | -4.836e-07 | 3.557 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.003e-05 | 6.456 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.516e-05 | 7.203 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.546e-05 | 8.807 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 40.79 | 40.79 | -2.083e-07 | 2.04 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 24.09 | 24.09 | -3.554e-06 | 1.205 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 31.77 | 31.77 | -1.65e-06 | 1.589 | pass |
| v5 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v5 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v5 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v5 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v5 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v5 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v5 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v5 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v5 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 71.34 | 71.34 | -1.683e-06 | 3.567 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 24.5 | 24.5 | -9.774e-07 | 1.225 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 281.5 | 281.5 | -5.107e-05 | 14.08 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 62.06 | 62.06 | -3.962e-06 | 3.103 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 23.14 | 23.14 | 5.629e-07 | 1.157 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 34.07 | 34.07 | -5.838e-07 | 1.704 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 115.4 | 115.4 | 3.701e-05 | 5.77 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 225.8 | 225.8 | 7.529e-05 | 11.29 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 19.93 | 19.93 | 2.194e-06 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 30.22 | 30.22 | -2.695e-06 | 1.511 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 33.56 | 33.56 | -8.818e-07 | 1.678 | pass |
| v0 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v0 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v0 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v0 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v0 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v0 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v0 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v0 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 41.69 | 41.69 | 3.652e-06 | 2.084 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 300 | 300 | -3.968e-05 | 15 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 67.32 | 67.32 | -4.416e-06 | 3.366 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 14.93 | 14.93 | -2.594e-06 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 20.3 | 20.3 | 3.483e-06 | 1.015 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 77.62 | 77.62 | 2.039e-05 | 3.881 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 152.6 | 152.6 | 0.000464 | 7.629 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 27.67 | 27.67 | 2.942e-06 | 1.383 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v1 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v1 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v1 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v1 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v1 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v1 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v1 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v1 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v1 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 22.95 | 22.95 | -3.137e-06 | 1.148 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 311.2 | 311.2 | -3.02e-05 | 15.56 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 67.77 | 67.77 | -1.572e-06 | 3.388 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 40.79 | 40.79 | -2.083e-07 | 2.04 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 24.09 | 24.09 | -3.554e-06 | 1.205 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 31.77 | 31.77 | -1.65e-06 | 1.589 | pass |
| v2 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v2 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v2 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v2 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v2 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v2 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v2 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v2 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 60.18 | 60.18 | 3.028e-06 | 3.009 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 28.52 | 28.52 | -1.817e-06 | 1.426 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 296.5 | 296.5 | -2.258e-05 | 14.82 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 66.07 | 66.07 | -4.304e-06 | 3.303 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 20.83 | 20.83 | 6.12e-07 | 1.041 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 33.31 | 33.31 | 2.271e-06 | 1.665 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 134.3 | 134.3 | 2.455e-05 | 6.714 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 268.6 | 268.6 | -3.39e-05 | 13.43 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 32.5 | 32.5 | -9.085e-07 | 1.625 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 31.91 | 31.91 | -4.927e-06 | 1.595 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 31.86 | 31.86 | -4.901e-06 | 1.593 | pass |
| v3 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v3 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v3 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v3 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v3 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v3 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v3 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v3 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v3 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 12.33 | 12.33 | -3.167e-06 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 41.69 | 41.69 | 3.652e-06 | 2.084 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 22.95 | 22.95 | -3.137e-06 | 1.148 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 300 | 300 | -3.968e-05 | 15 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 60.98 | 60.98 | -3.73e-07 | 3.049 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 120.3 | -2.432e-05 | 6.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 131.9 | -5.161e-05 | 6.594 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 158.8 | 158.8 | -4.768e-05 | 7.938 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 14.93 | 14.93 | -2.594e-06 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 20.3 | 20.3 | 3.483e-06 | 1.015 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 77.62 | 77.62 | 2.039e-05 | 3.881 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 152.6 | 152.6 | 0.000464 | 7.629 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 27.67 | 27.67 | 2.942e-06 | 1.383 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v4 | clkinvkapwr_1 | A=0 | 7.218 | 7.218 | -4.883e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v4 | clkinvkapwr_8 | A=0 | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v4 | clkinvkapwr_16 | A=0 | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v4 | clkbufkapwr_1 | A=0 | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v4 | clkbufkapwr_2 | A=0 | 34.1 | 34.1 | 3.536e-06 | 1.705 | pass |
| v4 | clkbufkapwr_4 | A=0 | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v4 | clkbufkapwr_8 | A=0 | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v4 | clkbufkapwr_16 | A=0 | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.679 | 2.679 | -5.788e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 311.2 | 311.2 | -3.02e-05 | 15.56 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 71.13 | 71.13 | -4.836e-07 | 3.557 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 129.1 | 1.173e-05 | 6.456 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 144.1 | -5.346e-05 | 7.203 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 176.1 | 176.1 | -1.376e-05 | 8.807 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 40.79 | 40.79 | -2.083e-07 | 2.04 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 24.09 | 24.09 | -3.554e-06 | 1.205 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 31.77 | 31.77 | -1.65e-06 | 1.589 | pass |
| v5 | clkinvkapwr_1 | A=1 | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v5 | clkinvkapwr_4 | A=1 | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v5 | clkinvkapwr_8 | A=1 | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v5 | clkinvkapwr_16 | A=1 | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v5 | clkbufkapwr_1 | A=1 | 27.53 | 27.53 | -2.717e-06 | 1.377 | pass |
| v5 | clkbufkapwr_2 | A=1 | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v5 | clkbufkapwr_4 | A=1 | 40.6 | 40.6 | 5.228e-06 | 2.03 | pass |
| v5 | clkbufkapwr_8 | A=1 | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v5 | clkbufkapwr_16 | A=1 | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.8e-38 | -1.8e-38 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 1.8e-28 | -1.8e-28 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 0 | 0 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -3.6e-29 | 3.6e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -1.8e-30 | 1.8e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.167e-06 | 0.6164 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.683e-06 | 3.567 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 24.5 | 24.5 | -8.644e-07 | 1.225 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 9.375e-07 | 2.084 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 239.8 | 239.8 | -3.776e-05 | 11.99 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 62.06 | 62.06 | -6.287e-06 | 3.103 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 23.14 | 23.14 | 5.63e-07 | 1.157 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 34.07 | 34.07 | -5.839e-07 | 1.704 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 115.4 | 115.4 | 3.325e-05 | 5.77 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 225.8 | 225.8 | -1.737e-05 | 11.29 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 19.93 | 19.93 | 1.413e-06 | 0.9967 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 30.22 | 30.22 | -2.662e-06 | 1.511 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 33.56 | 33.56 | -8.818e-07 | 1.678 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.883e-07 | 0.3609 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.535e-06 | 1.705 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.788e-08 | 0.134 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 7.444e-07 | 2.084 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 2.147e-06 | 3.009 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 239.8 | 239.8 | -4.143e-05 | 11.99 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 67.32 | 67.32 | -4.622e-06 | 3.366 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 14.93 | 14.93 | -3.148e-06 | 0.7466 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 20.3 | 20.3 | 2.128e-06 | 1.015 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 77.62 | 77.62 | -1.615e-06 | 3.881 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 152.6 | 152.6 | 3.938e-05 | 7.629 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 27.67 | 27.67 | 3.555e-06 | 1.383 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.718e-06 | 1.377 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.227e-06 | 2.03 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.167e-06 | 0.6164 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 22.95 | 22.95 | -2.95e-06 | 1.148 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.683e-06 | 3.567 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 239.8 | 239.8 | -4.251e-05 | 11.99 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 67.77 | 67.77 | -1.572e-06 | 3.388 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 40.79 | 40.79 | -2.082e-07 | 2.04 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 24.09 | 24.09 | -3.446e-06 | 1.205 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 31.77 | 31.77 | -2.436e-06 | 1.589 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.883e-07 | 0.3609 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.535e-06 | 1.705 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.788e-08 | 0.134 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 3.316e-06 | 3.009 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 28.52 | 28.52 | -1.816e-06 | 1.426 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 152.4 | 152.4 | -3.903e-05 | 7.621 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 66.07 | 66.07 | -4.324e-06 | 3.303 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 20.83 | 20.83 | 4.67e-07 | 1.041 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 33.31 | 33.31 | 3.243e-06 | 1.665 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 134.3 | 134.3 | 2.455e-05 | 6.714 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 268.6 | 268.6 | -3.39e-05 | 13.43 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 32.5 | 32.5 | -9.084e-07 | 1.625 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 31.91 | 31.91 | -4.927e-06 | 1.595 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 31.86 | 31.86 | -4.881e-06 | 1.593 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.718e-06 | 1.377 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.227e-06 | 2.03 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.167e-06 | 0.6164 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 7.444e-07 | 2.084 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 22.95 | 22.95 | -2.95e-06 | 1.148 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 2.147e-06 | 3.009 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 239.8 | 239.8 | -4.143e-05 | 11.99 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 60.98 | 60.98 | -3.262e-07 | 3.049 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.416e-05 | 5.652 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.144e-05 | 6.232 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.751e-05 | 7.576 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.216e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 14.93 | 14.93 | -3.148e-06 | 0.7466 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 20.3 | 20.3 | 2.128e-06 | 1.015 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 77.62 | 77.62 | -1.615e-06 | 3.881 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 152.6 | 152.6 | 3.938e-05 | 7.629 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 27.67 | 27.67 | 3.555e-06 | 1.383 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 37.09 | 37.09 | -5.049e-06 | 1.855 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.883e-07 | 0.3609 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.334e-06 | 1.233 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.133e-06 | 2.466 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.237e-06 | 4.967 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.932e-06 | 1.377 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.535e-06 | 1.705 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.546e-06 | 3.052 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.639e-05 | 11.99 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.788e-08 | 0.134 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.282e-06 | 2.142 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.645e-05 | 7.202 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 26.28 | 26.28 | -2.064e-06 | 1.314 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.683e-06 | 3.567 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 239.8 | 239.8 | -4.251e-05 | 11.99 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 71.13 | 71.13 | -1.513e-06 | 3.557 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.433e-06 | 5.657 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.676e-05 | 6.404 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.706e-05 | 8.008 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.601e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 40.79 | 40.79 | -2.082e-07 | 2.04 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 72.81 | 72.81 | -7.613e-06 | 3.641 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 283 | 283 | -9.623e-06 | 14.15 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 566.1 | 566.1 | -1.925e-05 | 28.3 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 24.09 | 24.09 | -3.446e-06 | 1.205 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 39.68 | 39.68 | 4.744e-06 | 1.984 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 31.77 | 31.77 | -2.436e-06 | 1.589 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.118e-06 | 1.355 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.859e-06 | 4.034 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.638e-06 | 8.057 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.777e-05 | 16.17 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.718e-06 | 1.377 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.974e-06 | 1.411 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.227e-06 | 2.03 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.582e-05 | 7.621 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -8.038e-17 | 8.038e-17 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -4.169e-24 | 4.169e-24 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -5.118e-24 | 5.118e-24 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.881e-17 | 1.881e-17 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -2.421e-17 | 2.421e-17 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.761 | 4.142e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.17e-06 | 0.6164 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.68e-06 | 3.567 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 24.5 | 24.5 | -8.6e-07 | 1.225 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 8.4e-07 | 2.084 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 239.8 | 239.8 | -3.78e-05 | 11.99 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 62.06 | 62.06 | -4.61e-06 | 3.103 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 23.14 | 23.14 | 5.6e-07 | 1.157 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 34.07 | 34.07 | -5.8e-07 | 1.704 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 115.4 | 115.4 | 3.29e-05 | 5.77 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 225.8 | 225.8 | -1.5e-05 | 11.29 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 19.93 | 19.93 | 2.05e-06 | 0.9967 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 30.22 | 30.22 | -2.64e-06 | 1.511 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 33.56 | 33.56 | -8.8e-07 | 1.678 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.88e-07 | 0.3609 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.33e-06 | 1.233 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.13e-06 | 2.466 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.24e-06 | 4.967 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.93e-06 | 1.377 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.54e-06 | 1.705 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.55e-06 | 3.052 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.64e-05 | 11.99 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.8e-08 | 0.134 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.28e-06 | 2.142 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 7.9e-07 | 2.084 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 26.28 | 26.28 | -2.06e-06 | 1.314 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 8.2e-07 | 3.009 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 239.8 | 239.8 | -4.14e-05 | 11.99 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 67.32 | 67.32 | -4.64e-06 | 3.366 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 14.93 | 14.93 | -3.15e-06 | 0.7466 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 20.3 | 20.3 | 2.14e-06 | 1.015 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 77.62 | 77.62 | -1.13e-06 | 3.881 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 152.6 | 152.6 | 3.87e-05 | 7.629 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 27.67 | 27.67 | 3.55e-06 | 1.383 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 37.09 | 37.09 | -5.05e-06 | 1.855 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.12e-06 | 1.355 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.86e-06 | 4.034 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.6e-06 | 8.057 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.78e-05 | 16.17 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.72e-06 | 1.377 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.97e-06 | 1.411 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.23e-06 | 2.03 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.58e-05 | 7.621 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.76 | 4.142e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.17e-06 | 0.6164 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.65e-05 | 7.202 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 22.95 | 22.95 | -3.15e-06 | 1.148 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.68e-06 | 3.567 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 239.8 | 239.8 | -4.25e-05 | 11.99 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 67.77 | 67.77 | -1.57e-06 | 3.388 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 40.79 | 40.79 | -2.1e-07 | 2.04 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 72.81 | 72.81 | -7.61e-06 | 3.641 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 283 | 283 | -9.6e-06 | 14.15 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 566.1 | 566.1 | -1.92e-05 | 28.3 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 24.09 | 24.09 | -3.97e-06 | 1.205 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 39.68 | 39.68 | 4.74e-06 | 1.984 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 31.77 | 31.77 | -2.44e-06 | 1.589 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.88e-07 | 0.3609 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.33e-06 | 1.233 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.13e-06 | 2.466 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.24e-06 | 4.967 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.93e-06 | 1.377 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.54e-06 | 1.705 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.55e-06 | 3.052 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.64e-05 | 11.99 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.8e-08 | 0.134 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.28e-06 | 2.142 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 8.2e-07 | 3.009 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 28.52 | 28.52 | -1.82e-06 | 1.426 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.65e-05 | 7.202 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 152.4 | 152.4 | -3.9e-05 | 7.621 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 66.07 | 66.07 | -4.28e-06 | 3.303 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 20.83 | 20.83 | 4.6e-07 | 1.041 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 33.31 | 33.31 | 3.28e-06 | 1.665 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 134.3 | 134.3 | 2.46e-05 | 6.714 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 268.6 | 268.6 | -3.39e-05 | 13.43 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 32.5 | 32.5 | -9.1e-07 | 1.625 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 31.91 | 31.91 | -4.93e-06 | 1.595 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 31.86 | 31.86 | -4.89e-06 | 1.593 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.12e-06 | 1.355 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.86e-06 | 4.034 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.6e-06 | 8.057 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.78e-05 | 16.17 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.72e-06 | 1.377 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.97e-06 | 1.411 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.23e-06 | 2.03 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.58e-05 | 7.621 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.76 | 4.142e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 12.33 | -3.17e-06 | 0.6164 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 41.69 | 41.69 | 7.9e-07 | 2.084 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 22.95 | 22.95 | -3.15e-06 | 1.148 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 60.18 | 60.18 | 8.2e-07 | 3.009 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 239.8 | 239.8 | -4.14e-05 | 11.99 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 60.98 | 60.98 | -4.1e-07 | 3.049 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 113 | 113 | -2.42e-05 | 5.652 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 124.6 | 124.6 | -5.14e-05 | 6.232 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 151.5 | 151.5 | -4.75e-05 | 7.576 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 7.241 | 7.241 | -6.22e-07 | 0.3621 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 14.93 | 14.93 | -3.15e-06 | 0.7466 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 20.3 | 20.3 | 2.14e-06 | 1.015 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 77.62 | 77.62 | -1.13e-06 | 3.881 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 152.6 | 152.6 | 3.87e-05 | 7.629 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 24.1 | 24.1 | -1.3e-06 | 1.205 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 27.67 | 27.67 | 3.55e-06 | 1.383 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 37.09 | 37.09 | -5.05e-06 | 1.855 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 7.218 | -4.88e-07 | 0.3609 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 24.66 | -6.33e-06 | 1.233 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 49.31 | 1.13e-06 | 2.466 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 99.35 | -6.24e-06 | 4.967 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 27.53 | 1.93e-06 | 1.377 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 34.1 | 34.1 | 3.54e-06 | 1.705 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 61.03 | 5.55e-06 | 3.052 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 119.9 | 2.33e-05 | 5.996 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 239.8 | -3.64e-05 | 11.99 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.679 | 2.679 | -5.8e-08 | 0.134 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 42.84 | -2.28e-06 | 2.142 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 144 | 144 | 1.65e-05 | 7.202 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 26.28 | 26.28 | -2.06e-06 | 1.314 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 71.34 | 71.34 | -1.68e-06 | 3.567 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 239.8 | 239.8 | -4.25e-05 | 11.99 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 71.13 | 71.13 | -1.52e-06 | 3.557 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 113.1 | 113.1 | 8.4e-06 | 5.657 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 128.1 | 128.1 | -5.68e-05 | 6.404 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 160.2 | 160.2 | -1.71e-05 | 8.008 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 15.98 | 15.98 | 1.6e-06 | 0.7991 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 40.79 | 40.79 | -2.1e-07 | 2.04 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 72.81 | 72.81 | -7.61e-06 | 3.641 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 283 | 283 | -9.6e-06 | 14.15 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 566.1 | 566.1 | -1.92e-05 | 28.3 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 24.09 | 24.09 | -3.97e-06 | 1.205 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 39.68 | 39.68 | 4.74e-06 | 1.984 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 31.77 | 31.77 | -2.44e-06 | 1.589 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 27.1 | 27.1 | 4.12e-06 | 1.355 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 80.69 | -5.86e-06 | 4.034 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 161.1 | 6.6e-06 | 8.057 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 323.4 | -5.78e-05 | 16.17 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 27.53 | -2.72e-06 | 1.377 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 28.22 | -1.97e-06 | 1.411 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 40.6 | 40.6 | 5.23e-06 | 2.03 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 76.21 | -8.01e-06 | 3.81 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 152.4 | -1.58e-05 | 7.621 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 8.283e+07 | 8.283e+07 | -1.76 | 4.142e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_16 (A=0 SLEEP=1) total against the reference: STA 152.6 pW, SPICE 152.6 pW, error 0.000464 pW against 7.629 pW.
- Unmodified library: v1 isobufsrc_16 (A=0 SLEEP=1) unmodified against the reference: STA 152.6 pW, SPICE 152.6 pW, error 0.000464 pW against 7.629 pW.
- View against the reference: v1 lsbuf_lh_hl_isowell_tap_2 (A=1) VPWR against the reference: STA 128.1 pW, SPICE 128.1 pW, error -5.676e-05 pW against 6.404 pW.
- View against the states' booking: v1 lsbuf_lh_hl_isowell_tap_2 (A=1) VPWR against the states' booking: STA 128.1 pW, SPICE 128.1 pW, error -5.68e-05 pW against 6.404 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_decapkapwr_12 always: -1.8e-30 pW
- lpflow_decapkapwr_3 always: 1.8e-38 pW
- lpflow_decapkapwr_4 always: 1.8e-28 pW
- lpflow_decapkapwr_6 always: 0 pW
- lpflow_decapkapwr_8 always: -3.6e-29 pW
