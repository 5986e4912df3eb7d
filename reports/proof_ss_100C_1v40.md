# Proof at ss_100C_1v40

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_100C_1v40/char.lib |
| VPWR | build/proof/ss_100C_1v40/view_VPWR.lib |
| KAPWR | build/proof/ss_100C_1v40/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_100C_1v40/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_100C_1v40/view_VPWRIN.lib |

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
The largest difference between the device bulk currents and I(VPB) was 3.04e-22 A (I(VPB) 3.071e-12 A), and between the supply side and the ground side 7.48e-05 pW (ground side 47.22 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 9.28 | 9.28 | -9.231e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 6.72 | 6.72 | -1.025e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 27.99 | 27.99 | 2.154e-06 | 1.399 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 12.31 | 12.31 | 5.003e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 4.41 | 4.41 | -6.709e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 3.504 | 3.504 | -4.026e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 25.58 | 25.58 | -6.492e-06 | 1.279 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 47.22 | 47.22 | 7.337e-05 | 2.361 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 5.141 | 5.141 | -3.796e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 6.683 | 6.683 | 7.309e-08 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 8.215 | 8.215 | -1.437e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 8.732 | 8.732 | 4.197e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 6.732 | 6.732 | -1.601e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 33.18 | 33.18 | -5.403e-06 | 1.659 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 15.87 | 15.87 | 8.267e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 4.173 | 4.173 | -1.728e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 3.3 | 3.3 | 1.038e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 14.7 | 14.7 | -9.294e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 29.08 | 29.08 | 1.311e-06 | 1.454 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 5.156 | 5.156 | -3.118e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 6.071 | 6.071 | 1.809e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.943 | 5.943 | -4.336e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v1 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 7.242 | 7.242 | -3.189e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 28.54 | 28.54 | 8.871e-07 | 1.427 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 12.42 | 12.42 | 9.452e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 9.445 | 9.445 | 2.322e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 17.21 | 17.21 | -8.315e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 6.1 | 6.1 | -7.606e-08 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 7.832 | 7.832 | -1.749e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 8.203 | 8.203 | -8.632e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 13.92 | 13.92 | -7.652e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 4.422 | 4.422 | 5.114e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 48.14 | 48.14 | -4.952e-06 | 2.407 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 15.86 | 15.86 | -4.977e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 5.164 | 5.164 | -9.384e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 9.068 | 9.068 | -1.051e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 10.34 | 10.34 | 3.695e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 20.67 | 20.67 | -2.911e-06 | 1.034 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 6.424 | 6.424 | -1.482e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 6.088 | 6.088 | -1.249e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 9.029 | 9.029 | -2.987e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v3 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 8.732 | 8.732 | 4.197e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 7.242 | 7.242 | -3.189e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 33.18 | 33.18 | -5.403e-06 | 1.659 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 12.35 | 12.35 | 1.623e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -1.134e-06 | 1.377 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -3.191e-06 | 1.361 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -4.313e-06 | 1.466 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 4.173 | 4.173 | -1.728e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 3.3 | 3.3 | 1.038e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 14.7 | 14.7 | -9.294e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 29.08 | 29.08 | 1.311e-06 | 1.454 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 5.156 | 5.156 | -3.118e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 6.071 | 6.071 | 1.809e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.943 | 5.943 | -4.336e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 6.732 | 6.732 | -1.601e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 28.54 | 28.54 | 8.871e-07 | 1.427 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 16.46 | 16.46 | 8.866e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -7.845e-07 | 1.459 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -1.914e-06 | 1.611 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -1.871e-06 | 2.002 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 9.445 | 9.445 | 2.322e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 17.21 | 17.21 | -8.315e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 6.1 | 6.1 | -7.606e-08 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 7.832 | 7.832 | -1.749e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 8.203 | 8.203 | -8.632e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v5 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 9.28 | 9.28 | -9.231e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 6.72 | 6.72 | -1.025e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 27.99 | 27.99 | 2.164e-06 | 1.399 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 12.31 | 12.31 | 5.003e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 4.41 | 4.41 | -6.709e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 3.504 | 3.504 | -4.026e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 25.58 | 25.58 | -6.492e-06 | 1.279 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 47.22 | 47.22 | 7.337e-05 | 2.361 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 5.141 | 5.141 | -3.796e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 6.683 | 6.683 | 7.309e-08 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 8.215 | 8.215 | -1.437e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 8.732 | 8.732 | 4.197e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 6.732 | 6.732 | -1.601e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 33.18 | 33.18 | -4.503e-06 | 1.659 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 15.87 | 15.87 | 8.267e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 4.173 | 4.173 | -1.728e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 3.3 | 3.3 | 1.038e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 14.7 | 14.7 | -9.294e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 29.08 | 29.08 | 1.311e-06 | 1.454 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 5.156 | 5.156 | -3.118e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 6.071 | 6.071 | 1.809e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.943 | 5.943 | -4.336e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v1 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 7.242 | 7.242 | -3.189e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 28.54 | 28.54 | 1.737e-06 | 1.427 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 12.42 | 12.42 | 9.452e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 9.445 | 9.445 | 2.322e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 17.21 | 17.21 | -8.315e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 6.1 | 6.1 | -7.606e-08 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 7.832 | 7.832 | -1.749e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 8.203 | 8.203 | -8.632e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 13.92 | 13.92 | -7.652e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 4.422 | 4.422 | 5.114e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 48.14 | 48.14 | -6.652e-06 | 2.407 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 15.86 | 15.86 | -4.977e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 5.164 | 5.164 | -9.384e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 9.068 | 9.068 | -1.051e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 10.34 | 10.34 | 3.695e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 20.67 | 20.67 | -2.911e-06 | 1.034 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 6.424 | 6.424 | -1.482e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 6.088 | 6.088 | -1.249e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 9.029 | 9.029 | -2.987e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v3 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 1.235 | 1.235 | -1.807e-07 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 8.732 | 8.732 | 4.197e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 7.242 | 7.242 | -3.189e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 33.18 | 33.18 | -4.503e-06 | 1.659 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 12.35 | 12.35 | 1.623e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 27.53 | -6.741e-07 | 1.377 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 27.22 | -2.731e-06 | 1.361 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 29.32 | 29.32 | -3.853e-06 | 1.466 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 4.173 | 4.173 | -1.728e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 3.3 | 3.3 | 1.038e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 14.7 | 14.7 | -9.294e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 29.08 | 29.08 | 1.311e-06 | 1.454 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 5.156 | 5.156 | -3.118e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 6.071 | 6.071 | 1.809e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.943 | 5.943 | -4.336e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.437 | 1.437 | -4.487e-07 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 2.469 | 2.469 | -3.613e-07 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 4.938 | 4.938 | 1.373e-07 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 10.44 | 10.44 | -8.441e-07 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 5.318 | 5.318 | -1.667e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 3.522 | 3.522 | -4.607e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 5.652 | 5.652 | -9.034e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 9.629 | 9.629 | 4.632e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 19.26 | 19.26 | 1.833e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.501 | 1.501 | -3.145e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 5.087 | 5.087 | 1.527e-08 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 6.732 | 6.732 | -1.601e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 28.54 | 28.54 | 1.737e-06 | 1.427 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 16.46 | 16.46 | 8.866e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 29.17 | -1.435e-06 | 1.459 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 32.23 | -8.637e-07 | 1.611 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 40.04 | 40.04 | -8.215e-07 | 2.002 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 9.445 | 9.445 | 2.322e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 17.21 | 17.21 | -8.315e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 6.1 | 6.1 | -7.606e-08 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 7.832 | 7.832 | -1.749e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 8.203 | 8.203 | -8.632e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 2.061 | 2.061 | 3.437e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 6.296 | 6.296 | 7.441e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 12.4 | 12.4 | 3.472e-06 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v5 | clkbufkapwr_1 | A=1 | 5.318 | 5.318 | -1.229e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 4.187 | 4.187 | -3.449e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 5.457 | 5.457 | 2.105e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 7.037 | 7.037 | -6.346e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 14.07 | 14.07 | -1.289e-06 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.8e-30 | -2.8e-30 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -4.2e-30 | 4.2e-30 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 2.8e-29 | -2.8e-29 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -2.8e-30 | 2.8e-30 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.807e-07 | 0.06173 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.231e-07 | 0.464 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 6.72 | 6.72 | -1.64e-07 | 0.336 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.936e-07 | 0.4366 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.823e-06 | 0.9629 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 12.31 | 12.31 | 5.098e-06 | 0.6157 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 4.41 | 4.41 | -6.709e-08 | 0.2205 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 3.504 | 3.504 | -4.026e-07 | 0.1752 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 25.58 | 25.58 | 4.663e-06 | 1.279 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 47.22 | 47.22 | -1.387e-06 | 2.361 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 5.141 | 5.141 | -3.939e-07 | 0.2571 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 6.683 | 6.683 | 8.256e-08 | 0.3341 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 8.215 | 8.215 | -1.437e-08 | 0.4107 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.487e-07 | 0.07185 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.613e-07 | 0.1235 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.373e-07 | 0.2469 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.441e-07 | 0.5218 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.667e-07 | 0.2659 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.607e-07 | 0.1761 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.034e-07 | 0.2826 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.631e-08 | 0.4815 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.833e-06 | 0.9629 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.145e-07 | 0.07506 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.527e-08 | 0.2543 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.431e-07 | 0.4366 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 6.732 | 6.732 | -1.6e-07 | 0.3366 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.966e-06 | 0.696 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.773e-06 | 0.9629 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 15.87 | 15.87 | 8.321e-07 | 0.7935 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 4.173 | 4.173 | -2.431e-07 | 0.2086 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 3.3 | 3.3 | -4.81e-08 | 0.165 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 14.7 | 14.7 | 3.084e-06 | 0.7351 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 29.08 | 29.08 | 2.588e-06 | 1.454 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 5.156 | 5.156 | -3.118e-07 | 0.2578 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.071 | 6.071 | 4.684e-07 | 0.3036 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.943 | 5.943 | -4.336e-07 | 0.2971 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.437e-07 | 0.1031 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.441e-08 | 0.3148 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.472e-06 | 0.6202 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.228e-07 | 0.2659 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.449e-07 | 0.2093 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.106e-08 | 0.2729 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.346e-07 | 0.3518 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.289e-06 | 0.7037 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.807e-07 | 0.06173 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 7.242 | 7.242 | -2.305e-07 | 0.3621 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.231e-07 | 0.464 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 19.26 | 19.26 | 1.81e-06 | 0.9629 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 12.42 | 12.42 | 9.452e-07 | 0.6208 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.445 | 9.445 | 2.322e-07 | 0.4722 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 17.21 | 17.21 | -8.315e-07 | 0.8606 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 6.1 | 6.1 | -1.836e-07 | 0.305 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 7.832 | 7.832 | -1.749e-07 | 0.3916 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 8.203 | 8.203 | -8.752e-07 | 0.4101 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.487e-07 | 0.07185 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.613e-07 | 0.1235 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.373e-07 | 0.2469 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.441e-07 | 0.5218 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.667e-07 | 0.2659 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.607e-07 | 0.1761 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.034e-07 | 0.2826 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.631e-08 | 0.4815 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.833e-06 | 0.9629 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.145e-07 | 0.07506 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.527e-08 | 0.2543 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.96e-06 | 0.696 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 4.422 | 4.422 | 5.115e-08 | 0.2211 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 14.07 | 14.07 | -5.354e-06 | 0.7037 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 15.86 | 15.86 | -4.99e-06 | 0.7932 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 5.164 | 5.164 | -2.802e-07 | 0.2582 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 9.068 | 9.068 | -7.508e-07 | 0.4534 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 10.34 | 10.34 | 3.695e-06 | 0.5168 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 20.67 | 20.67 | -2.911e-06 | 1.034 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 6.424 | 6.424 | -1.482e-07 | 0.3212 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 6.088 | 6.088 | -1.249e-07 | 0.3044 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 9.029 | 9.029 | -7.683e-08 | 0.4514 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.437e-07 | 0.1031 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.441e-08 | 0.3148 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.472e-06 | 0.6202 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.228e-07 | 0.2659 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.449e-07 | 0.2093 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.106e-08 | 0.2729 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.346e-07 | 0.3518 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.289e-06 | 0.7037 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.807e-07 | 0.06173 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.431e-07 | 0.4366 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 7.242 | 7.242 | -2.305e-07 | 0.3621 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.966e-06 | 0.696 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.773e-06 | 0.9629 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 12.35 | 12.35 | 1.582e-06 | 0.6173 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.142e-06 | 1.304 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.199e-06 | 1.288 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7.46e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 4.173 | 4.173 | -2.431e-07 | 0.2086 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 3.3 | 3.3 | -4.81e-08 | 0.165 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 14.7 | 14.7 | 3.084e-06 | 0.7351 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 29.08 | 29.08 | 2.588e-06 | 1.454 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 5.156 | 5.156 | -3.118e-07 | 0.2578 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.071 | 6.071 | 4.684e-07 | 0.3036 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.943 | 5.943 | -4.336e-07 | 0.2971 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.487e-07 | 0.07185 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.613e-07 | 0.1235 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.373e-07 | 0.2469 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.441e-07 | 0.5218 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.667e-07 | 0.2659 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.607e-07 | 0.1761 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.034e-07 | 0.2826 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.631e-08 | 0.4815 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.833e-06 | 0.9629 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.145e-07 | 0.07506 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.527e-08 | 0.2543 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4.02e-07 | 1.704 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 6.732 | 6.732 | -1.6e-07 | 0.3366 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.231e-07 | 0.464 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 19.26 | 19.26 | 1.81e-06 | 0.9629 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 16.46 | 16.46 | 1.011e-06 | 0.8232 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.559e-06 | 1.46 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.517e-06 | 1.851 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.546e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.445 | 9.445 | 2.322e-07 | 0.4722 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 17.21 | 17.21 | -8.315e-07 | 0.8606 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 6.1 | 6.1 | -1.836e-07 | 0.305 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 7.832 | 7.832 | -1.749e-07 | 0.3916 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 8.203 | 8.203 | -8.752e-07 | 0.4101 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.437e-07 | 0.1031 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.441e-08 | 0.3148 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.472e-06 | 0.6202 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.254e-06 | 1.283 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.228e-07 | 0.2659 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.449e-07 | 0.2093 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.106e-08 | 0.2729 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.346e-07 | 0.3518 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.289e-06 | 0.7037 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 5.447e-25 | -5.447e-25 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -1.689e-17 | 1.689e-17 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -6.333e-18 | 6.333e-18 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.251e-17 | 1.251e-17 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 7.546e-19 | -7.546e-19 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.6926 | 7.267e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.81e-07 | 0.06173 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.23e-07 | 0.464 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 6.72 | 6.72 | -1.63e-07 | 0.336 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.19e-07 | 0.4366 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.82e-06 | 0.9629 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 12.31 | 12.31 | 4.61e-06 | 0.6157 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 4.41 | 4.41 | -6.7e-08 | 0.2205 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 3.504 | 3.504 | -4.03e-07 | 0.1752 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 25.58 | 25.58 | 4.88e-06 | 1.279 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 47.22 | 47.22 | -1.4e-07 | 2.361 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 5.141 | 5.141 | -3.38e-07 | 0.2571 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 6.683 | 6.683 | -2.54e-07 | 0.3341 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 8.215 | 8.215 | -1.4e-08 | 0.4107 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.49e-07 | 0.07185 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.61e-07 | 0.1235 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.37e-07 | 0.2469 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.4e-07 | 0.5218 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.67e-07 | 0.2659 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.61e-07 | 0.1761 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.03e-07 | 0.2826 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.6e-08 | 0.4815 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.83e-06 | 0.9629 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.15e-07 | 0.07506 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.5e-08 | 0.2543 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.55e-07 | 0.4366 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 6.732 | 6.732 | -1.6e-07 | 0.3366 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.91e-06 | 0.696 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.77e-06 | 0.9629 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 15.87 | 15.87 | 8.3e-07 | 0.7935 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 4.173 | 4.173 | -2.32e-07 | 0.2086 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 3.3 | 3.3 | -2.4e-08 | 0.165 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 14.7 | 14.7 | 3.12e-06 | 0.7351 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 29.08 | 29.08 | 1.59e-06 | 1.454 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 5.156 | 5.156 | -3.12e-07 | 0.2578 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.071 | 6.071 | 1.49e-07 | 0.3036 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.943 | 5.943 | -4.34e-07 | 0.2971 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.44e-07 | 0.1031 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.4e-08 | 0.3148 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.47e-06 | 0.6202 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.25e-06 | 1.283 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.23e-07 | 0.2659 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.45e-07 | 0.2093 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.1e-08 | 0.2729 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.35e-07 | 0.3518 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.29e-06 | 0.7037 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.69 | 7.267e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.81e-07 | 0.06173 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4e-07 | 1.704 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 7.242 | 7.242 | -2.29e-07 | 0.3621 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.23e-07 | 0.464 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 19.26 | 19.26 | 1.81e-06 | 0.9629 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 12.42 | 12.42 | 9.5e-07 | 0.6208 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.445 | 9.445 | 2.32e-07 | 0.4722 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 17.21 | 17.21 | -8.3e-07 | 0.8606 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 6.1 | 6.1 | -7.8e-08 | 0.305 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 7.832 | 7.832 | -1.75e-07 | 0.3916 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 8.203 | 8.203 | -8.76e-07 | 0.4101 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.49e-07 | 0.07185 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.61e-07 | 0.1235 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.37e-07 | 0.2469 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.4e-07 | 0.5218 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.67e-07 | 0.2659 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.61e-07 | 0.1761 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.03e-07 | 0.2826 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.6e-08 | 0.4815 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.83e-06 | 0.9629 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.15e-07 | 0.07506 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.5e-08 | 0.2543 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.92e-06 | 0.696 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 4.422 | 4.422 | 5.1e-08 | 0.2211 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4e-07 | 1.704 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 14.07 | 14.07 | -5.35e-06 | 0.7037 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 15.86 | 15.86 | -4.99e-06 | 0.7932 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 5.164 | 5.164 | -2.91e-07 | 0.2582 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 9.068 | 9.068 | -7.56e-07 | 0.4534 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 10.34 | 10.34 | 3.69e-06 | 0.5168 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 20.67 | 20.67 | -2.91e-06 | 1.034 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 6.424 | 6.424 | -1.48e-07 | 0.3212 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 6.088 | 6.088 | -1.25e-07 | 0.3044 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 9.029 | 9.029 | -7.6e-08 | 0.4514 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.44e-07 | 0.1031 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.4e-08 | 0.3148 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.47e-06 | 0.6202 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.25e-06 | 1.283 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.23e-07 | 0.2659 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.45e-07 | 0.2093 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.1e-08 | 0.2729 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.35e-07 | 0.3518 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.29e-06 | 0.7037 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.69 | 7.267e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 1.235 | -1.81e-07 | 0.06173 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 8.732 | 8.732 | 7.55e-07 | 0.4366 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 7.242 | 7.242 | -2.29e-07 | 0.3621 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 13.92 | 13.92 | -4.91e-06 | 0.696 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 19.26 | 19.26 | 1.77e-06 | 0.9629 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 12.35 | 12.35 | 1.41e-06 | 0.6173 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 26.08 | 26.08 | -1.14e-06 | 1.304 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 25.77 | 25.77 | -3.2e-06 | 1.288 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 27.87 | 27.87 | -4.32e-06 | 1.393 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.455 | 1.455 | 7e-09 | 0.07275 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 4.173 | 4.173 | -2.32e-07 | 0.2086 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 3.3 | 3.3 | -2.4e-08 | 0.165 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 14.7 | 14.7 | 3.12e-06 | 0.7351 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 29.08 | 29.08 | 1.59e-06 | 1.454 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 5.156 | 5.156 | -3.12e-07 | 0.2578 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 6.071 | 6.071 | 1.49e-07 | 0.3036 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.943 | 5.943 | -4.34e-07 | 0.2971 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 1.437 | -4.49e-07 | 0.07185 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 2.469 | -3.61e-07 | 0.1235 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 4.938 | 1.37e-07 | 0.2469 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 10.44 | -8.4e-07 | 0.5218 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 5.318 | -1.67e-07 | 0.2659 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 3.522 | -4.61e-07 | 0.1761 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 5.652 | -9.03e-07 | 0.2826 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 9.629 | 4.6e-08 | 0.4815 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 19.26 | 1.83e-06 | 0.9629 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.501 | 1.501 | -3.15e-07 | 0.07506 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 5.087 | 1.5e-08 | 0.2543 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 34.07 | 34.07 | 4e-07 | 1.704 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 6.732 | 6.732 | -1.6e-07 | 0.3366 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 9.28 | 9.28 | -9.23e-07 | 0.464 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 19.26 | 19.26 | 1.81e-06 | 0.9629 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 16.46 | 16.46 | 1.01e-06 | 0.8232 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 26.15 | 26.15 | -4.3e-07 | 1.308 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 29.21 | 29.21 | -1.56e-06 | 1.46 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 37.02 | 37.02 | -1.52e-06 | 1.851 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 3.02 | 3.02 | -3.55e-07 | 0.151 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.445 | 9.445 | 2.32e-07 | 0.4722 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 17.21 | 17.21 | -8.3e-07 | 0.8606 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 64.2 | 64.2 | 4.8e-06 | 3.21 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 128.4 | 128.4 | 2.32e-05 | 6.42 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 6.1 | 6.1 | -7.8e-08 | 0.305 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 7.832 | 7.832 | -1.75e-07 | 0.3916 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 8.203 | 8.203 | -8.76e-07 | 0.4101 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 2.061 | 3.44e-07 | 0.1031 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 6.296 | 7.4e-08 | 0.3148 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 12.4 | 12.4 | 3.47e-06 | 0.6202 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 25.67 | -2.25e-06 | 1.283 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 5.318 | -1.23e-07 | 0.2659 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 4.187 | -3.45e-07 | 0.2093 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 5.457 | 2.1e-08 | 0.2729 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 7.037 | -6.35e-07 | 0.3518 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 14.07 | -1.29e-06 | 0.7037 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.453e+07 | 1.453e+07 | -0.69 | 7.267e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 47.22 pW, SPICE 47.22 pW, error 7.337e-05 pW against 2.361 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 47.22 pW, SPICE 47.22 pW, error 7.337e-05 pW against 2.361 pW.
- View against the reference: v0 inputisolatch_1 (D=0 SLEEP_B=0 Q=0) VPWR against the reference: STA 12.31 pW, SPICE 12.31 pW, error 5.098e-06 pW against 0.6157 pW.
- View against the states' booking: v3 isobufsrckapwr_16 (A=1 SLEEP=0) KAPWR against the states' booking: STA 14.07 pW, SPICE 14.07 pW, error -5.35e-06 pW against 0.7037 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_decapkapwr_12 always: -2.8e-30 pW
- lpflow_decapkapwr_3 always: 2.8e-30 pW
- lpflow_decapkapwr_4 always: -2.8e-30 pW
- lpflow_decapkapwr_6 always: -4.2e-30 pW
- lpflow_decapkapwr_8 always: 2.8e-29 pW
