# Proof at ff_n40C_1v65

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_n40C_1v65/char.lib |
| VPWR | build/proof/ff_n40C_1v65/view_VPWR.lib |
| KAPWR | build/proof/ff_n40C_1v65/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_n40C_1v65/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_n40C_1v65/view_VPWRIN.lib |
| written named | build/lib/ff_n40C_1v65/utdrip_lpflow_ff_n40C_1v65.lib |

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
The largest difference between the device bulk currents and I(VPB) was 3.11e-20 A (I(VPB) 1.174e-11 A), and between the supply side and the ground side 6.08e-05 pW (ground side 1.216e+08 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 4.545 | 4.545 | -6.876e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 1.071 | 1.071 | 6.629e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 22.72 | 22.72 | -5.485e-06 | 1.136 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.84 | 2.84 | 6.752e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 1.137 | 1.137 | 2.422e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 2.272 | 2.272 | -6.03e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.1349 | 0.1349 | -5.987e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.2698 | 0.2698 | -6.489e-06 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 1.135 | 1.135 | 3.523e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 1.138 | 1.138 | 4.859e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 1.072 | 1.072 | 1.597e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.268e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.65 | 1.65 | 4.13e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 1.137 | 1.137 | 7.544e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 2.272 | 2.272 | 2.057e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 9.09 | 9.09 | -3.494e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 18.18 | 18.18 | 1.478e-05 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 1.137 | 1.137 | 2.336e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 2.203 | 2.203 | 7.48e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 2.206 | 2.206 | -1.761e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 3.074e-06 | 1.136 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.86 | 2.86 | -3.715e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 1.075 | 1.075 | -2.07e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 1.082 | 1.082 | -4.648e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2.331 | 2.331 | 4.323e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 4.661 | 4.661 | -4.355e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 1.136 | 1.136 | 3.11e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 2.14 | 2.14 | -2.397e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 1.072 | 1.072 | -2.858e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.199 | 1.199 | -5.178e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.138 | 1.138 | 3.099e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.731 | 5.731 | 2.268e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.65 | 1.65 | -2.505e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 1.083 | 1.083 | -3.181e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 1.099 | 1.099 | -8.158e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 11.35 | 11.35 | 1.737e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 22.71 | 22.71 | 3.575e-06 | 1.135 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 2.138 | 2.138 | -5.001e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 2.204 | 2.204 | -4.554e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 1.091 | 1.091 | 2.441e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.268e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.828 | 2.828 | 1.207e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.162e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.402e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 1.972e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 1.137 | 1.137 | 7.544e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 2.272 | 2.272 | 2.057e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 9.09 | 9.09 | -3.494e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 18.18 | 18.18 | 1.478e-05 | 1 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 1.137 | 1.137 | 2.336e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 2.203 | 2.203 | 7.48e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 2.206 | 2.206 | -1.761e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 3.074e-06 | 1.136 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.647 | 1.647 | -1.026e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.759e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 1.075 | 1.075 | -2.07e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 1.082 | 1.082 | -4.648e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2.331 | 2.331 | 4.323e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 4.661 | 4.661 | -4.355e-07 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 1.136 | 1.136 | 3.11e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 2.14 | 2.14 | -2.397e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 1.072 | 1.072 | -2.858e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 4.545 | 4.545 | -6.876e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 1.071 | 1.071 | 6.629e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 22.72 | 22.72 | -4.575e-06 | 1.136 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.84 | 2.84 | 6.752e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 1.137 | 1.137 | 2.422e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 2.272 | 2.272 | -6.03e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.1349 | 0.1349 | -5.987e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.2698 | 0.2698 | -6.489e-06 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 1.135 | 1.135 | 3.523e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 1.138 | 1.138 | 4.859e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 1.072 | 1.072 | 1.597e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.848e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.65 | 1.65 | 4.13e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 1.137 | 1.137 | 7.544e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 2.272 | 2.272 | 2.057e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 9.09 | 9.09 | -3.494e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 18.18 | 18.18 | 1.478e-05 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 1.137 | 1.137 | 2.336e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 2.203 | 2.203 | 7.48e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 2.206 | 2.206 | -1.761e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 2.634e-06 | 1.136 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.86 | 2.86 | -3.715e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 1.075 | 1.075 | -2.07e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 1.082 | 1.082 | -4.648e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2.331 | 2.331 | 4.323e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 4.661 | 4.661 | -4.355e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 1.136 | 1.136 | 3.11e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 2.14 | 2.14 | -2.397e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 1.072 | 1.072 | -2.858e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.199 | 1.199 | -5.178e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.138 | 1.138 | 3.099e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.731 | 5.731 | 2.268e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.65 | 1.65 | -2.505e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 1.083 | 1.083 | -3.181e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 1.099 | 1.099 | -8.158e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 11.35 | 11.35 | 1.737e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 22.71 | 22.71 | 3.575e-06 | 1.135 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 2.138 | 2.138 | -5.001e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 2.204 | 2.204 | -4.554e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 1.091 | 1.091 | 2.441e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.848e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.828 | 2.828 | 1.207e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.257 | -2.011e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.528 | 2.362e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 1.137 | 1.137 | 7.544e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 2.272 | 2.272 | 2.057e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 9.09 | 9.09 | -3.494e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 18.18 | 18.18 | 1.478e-05 | 1 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 1.137 | 1.137 | 2.336e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 2.203 | 2.203 | 7.48e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 2.206 | 2.206 | -1.761e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001514 | 0.001514 | 3.11e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.006056 | 0.006056 | -2.902e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01211 | 0.01211 | -4.82e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02422 | 0.02422 | 3.667e-10 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.9669 | 0.9669 | 1.392e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 2.272 | 2.272 | -5.951e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 4.543 | 4.543 | 7e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 9.086 | 9.086 | 1.708e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 18.17 | 18.17 | 3.762e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 | 2.322e-11 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 2.634e-06 | 1.136 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.647 | 1.647 | -1.026e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 3.09 | 3.09 | 7.621e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 3.098 | 3.098 | 6.659e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 1.075 | 1.075 | -2.07e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 1.082 | 1.082 | -4.648e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2.331 | 2.331 | 4.323e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 4.661 | 4.661 | -4.355e-07 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 1.136 | 1.136 | 3.11e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 2.14 | 2.14 | -2.397e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 1.072 | 1.072 | -2.858e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 2.013 | 2.013 | -5.571e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 6.812 | 6.812 | -7.92e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 13.62 | 13.62 | -5.062e-06 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.9669 | 0.9669 | 1.388e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 1.138 | 1.138 | 3.162e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 1.141 | 1.141 | -4.457e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 2.283 | 2.283 | 1.043e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 4.566 | 4.566 | 3.087e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 5.794e-24 | -5.794e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 2.889e-17 | -2.889e-17 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 8.935e-20 | -8.935e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -2.204e-24 | 2.204e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 7.356e-24 | -7.356e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ff_n40C_1v65/utdrip_lpflow_ff_n40C_1v65.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 4.545 | 4.545 | -6.876e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 1.071 | 1.071 | 6.629e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 22.72 | 22.72 | -4.575e-06 | 1.136 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.84 | 2.84 | 6.752e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.848e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.65 | 1.65 | 4.13e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 2.634e-06 | 1.136 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.86 | 2.86 | -3.715e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.199 | 1.199 | -5.178e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.138 | 1.138 | 3.099e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.731 | 5.731 | 2.268e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.65 | 1.65 | -2.505e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.003028 | 0.003028 | -1.499e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 | 7.178e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 | -1.239e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 19.37 | 5.848e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.828 | 2.828 | 1.207e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.952 | 3.553e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 3.406 | 3.406 | -4.219e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 | 1.949e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 | 1.211e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 22.72 | 2.634e-06 | 1.136 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.647 | 1.647 | -1.026e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 3.086 | 5.207e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.501e-10 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.873e-07 | 0.2273 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 1.071 | 1.071 | 4.195e-07 | 0.05354 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.394e-07 | 0.2272 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 2.84 | 2.84 | -7.379e-07 | 0.142 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 1.137 | 1.137 | 2.422e-07 | 0.05684 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 2.272 | 2.272 | -6.029e-07 | 0.1136 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.1349 | 0.1349 | 2.525e-06 | 0.006747 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.2698 | 0.2699 | -1.059e-05 | 0.01349 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 1.135 | 1.135 | -1.143e-06 | 0.05677 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 1.138 | 1.138 | 2.063e-07 | 0.0569 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 1.072 | 1.072 | 1.597e-07 | 0.05362 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.902e-10 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.668e-10 | 0.001211 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.392e-08 | 0.04834 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.951e-07 | 0.1136 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.708e-07 | 0.4543 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.945e-11 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.219e-07 | 0.1703 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.648e-07 | 0.2272 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1.071 | 1.071 | 1.211e-07 | 0.05355 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | -1.54e-07 | 0.05995 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.65 | 1.65 | 7.322e-08 | 0.0825 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.137 | 1.137 | 5.633e-07 | 0.05684 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.272 | 2.272 | -1.92e-08 | 0.1136 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 9.09 | 9.09 | 8.546e-07 | 0.4545 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 18.18 | 18.18 | 4.427e-06 | 0.909 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 1.137 | 1.137 | 2.336e-07 | 0.05684 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 2.203 | 2.203 | -6.212e-07 | 0.1101 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 2.206 | 2.206 | -1.761e-07 | 0.1103 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.571e-07 | 0.1007 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.062e-06 | 0.6812 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.388e-08 | 0.04834 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.162e-07 | 0.05692 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.457e-07 | 0.05707 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1.043e-08 | 0.1141 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.086e-08 | 0.2283 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.501e-10 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.949e-07 | 0.05827 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.02408 | 0.02408 | -1.667e-07 | 0.001204 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.876e-07 | 0.2273 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 18.17 | 18.17 | 3.761e-06 | 0.9086 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 2.86 | 2.86 | -3.715e-07 | 0.143 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 1.075 | 1.075 | -2.07e-07 | 0.05373 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 1.082 | 1.082 | -4.648e-08 | 0.05411 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.331 | 2.331 | 4.323e-07 | 0.1165 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4.661 | 4.661 | -4.355e-07 | 0.2331 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 1.136 | 1.136 | 1.782e-07 | 0.05682 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 2.14 | 2.14 | -2.397e-07 | 0.107 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 1.072 | 1.072 | -5.212e-07 | 0.05362 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.902e-10 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.668e-10 | 0.001211 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.392e-08 | 0.04834 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.951e-07 | 0.1136 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.708e-07 | 0.4543 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.945e-11 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.219e-07 | 0.1703 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | -3.522e-06 | 0.05995 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 1.138 | 1.138 | 3.099e-07 | 0.05692 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.949e-07 | 0.05827 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 4.566 | 4.566 | 3.191e-08 | 0.2283 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.65 | 1.65 | 4.67e-07 | 0.0825 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 1.083 | 1.083 | -2.357e-07 | 0.05416 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 1.099 | 1.099 | -2.101e-06 | 0.05495 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 11.35 | 11.35 | 1.737e-06 | 0.5677 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 22.71 | 22.71 | 3.575e-06 | 1.135 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 2.138 | 2.138 | -5.001e-07 | 0.1069 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 2.204 | 2.204 | -4.554e-07 | 0.1102 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 1.091 | 1.091 | 1.8e-07 | 0.05456 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.571e-07 | 0.1007 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.062e-06 | 0.6812 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.388e-08 | 0.04834 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.162e-07 | 0.05692 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.457e-07 | 0.05707 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1.043e-08 | 0.1141 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.086e-08 | 0.2283 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.501e-10 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.648e-07 | 0.2272 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.02408 | 0.02408 | -1.667e-07 | 0.001204 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | -1.54e-07 | 0.05995 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 2.828 | 2.828 | 6.419e-08 | 0.1414 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.162e-07 | 0.09755 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.402e-07 | 0.1628 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.971e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.098e-11 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.137 | 1.137 | 5.633e-07 | 0.05684 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.272 | 2.272 | -1.92e-08 | 0.1136 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 9.09 | 9.09 | 8.546e-07 | 0.4545 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 18.18 | 18.18 | 4.427e-06 | 0.909 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 1.137 | 1.137 | 2.336e-07 | 0.05684 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 2.203 | 2.203 | -6.212e-07 | 0.1101 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 2.206 | 2.206 | -1.761e-07 | 0.1103 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.902e-10 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.668e-10 | 0.001211 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.392e-08 | 0.04834 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.951e-07 | 0.1136 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.708e-07 | 0.4543 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.762e-06 | 0.9086 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.945e-11 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.219e-07 | 0.1703 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.949e-07 | 0.05827 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1.071 | 1.071 | 1.211e-07 | 0.05355 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.876e-07 | 0.2273 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 18.17 | 18.17 | 3.761e-06 | 0.9086 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.647 | 1.647 | -1.809e-07 | 0.08233 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.143e-07 | 0.09755 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.302e-07 | 0.09773 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.695e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.064e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 1.075 | 1.075 | -2.07e-07 | 0.05373 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 1.082 | 1.082 | -4.648e-08 | 0.05411 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.331 | 2.331 | 4.323e-07 | 0.1165 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4.661 | 4.661 | -4.355e-07 | 0.2331 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 1.136 | 1.136 | 1.782e-07 | 0.05682 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 2.14 | 2.14 | -2.397e-07 | 0.107 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 1.072 | 1.072 | -5.212e-07 | 0.05362 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.571e-07 | 0.1007 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.062e-06 | 0.6812 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.433e-06 | 1.362 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.388e-08 | 0.04834 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.162e-07 | 0.05692 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.457e-07 | 0.05707 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1.043e-08 | 0.1141 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.086e-08 | 0.2283 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -4.176e-24 | 4.176e-24 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 9.928e-25 | -9.928e-25 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -4.006e-25 | 4.006e-25 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 1.713e-25 | -1.713e-25 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -1.711e-25 | 1.711e-25 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.62 | 6.08e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.5e-10 | 0.0001514 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.88e-07 | 0.2273 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 1.071 | 1.071 | 4.34e-07 | 0.05354 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.65e-07 | 0.2272 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 2.84 | 2.84 | -2.79e-07 | 0.142 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 1.137 | 1.137 | 2.42e-07 | 0.05684 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 2.272 | 2.272 | -6.03e-07 | 0.1136 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.1349 | 0.1349 | 2.1e-08 | 0.006747 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.2698 | 0.2698 | -3.21e-08 | 0.01349 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 1.135 | 1.135 | -2.54e-07 | 0.05677 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 1.138 | 1.138 | 1.33e-07 | 0.0569 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 1.072 | 1.072 | 1.6e-07 | 0.05362 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 7.57e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.9e-10 | 0.0003028 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.0006056 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.7e-10 | 0.001211 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.95e-07 | 0.1136 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.71e-07 | 0.4543 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.32e-11 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.22e-07 | 0.1703 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.67e-07 | 0.2272 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1.071 | 1.071 | 1.21e-07 | 0.05355 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | 3.68e-07 | 0.05995 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.65 | 1.65 | 1.49e-07 | 0.0825 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.137 | 1.137 | 5.63e-07 | 0.05684 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.272 | 2.272 | -2.7e-08 | 0.1136 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 9.09 | 9.09 | 8.58e-07 | 0.4545 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 18.18 | 18.18 | 4.42e-06 | 0.909 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 1.137 | 1.137 | 2.34e-07 | 0.05684 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 2.203 | 2.203 | -1.51e-07 | 0.1101 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 2.206 | 2.206 | -1.76e-07 | 0.1103 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.57e-07 | 0.1007 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.06e-06 | 0.6812 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.43e-06 | 1.362 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.16e-07 | 0.05692 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.46e-07 | 0.05707 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1e-08 | 0.1141 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.1e-08 | 0.2283 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.6 | 6.08e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.5e-10 | 0.0001514 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.95e-07 | 0.05827 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.02408 | 0.02408 | -5.5e-10 | 0.001204 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.88e-07 | 0.2273 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 2.86 | 2.86 | -3.72e-07 | 0.143 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 1.075 | 1.075 | -2.07e-07 | 0.05373 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 1.082 | 1.082 | -4.6e-08 | 0.05411 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.331 | 2.331 | 4.32e-07 | 0.1165 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4.661 | 4.661 | -4.35e-07 | 0.2331 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 1.136 | 1.136 | 5.9e-08 | 0.05682 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 2.14 | 2.14 | -2.4e-07 | 0.107 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 1.072 | 1.072 | -5.22e-07 | 0.05362 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 7.57e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.9e-10 | 0.0003028 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.0006056 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.7e-10 | 0.001211 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.95e-07 | 0.1136 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.71e-07 | 0.4543 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.32e-11 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.22e-07 | 0.1703 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | -3.34e-07 | 0.05995 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 1.138 | 1.138 | 3.1e-07 | 0.05692 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.95e-07 | 0.05827 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 4.566 | 4.566 | 3.2e-08 | 0.2283 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.65 | 1.65 | 3.07e-07 | 0.0825 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 1.083 | 1.083 | -2.62e-07 | 0.05416 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 1.099 | 1.099 | -1.02e-07 | 0.05495 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 11.35 | 11.35 | 1.74e-06 | 0.5677 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 22.71 | 22.71 | 3.57e-06 | 1.135 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 2.138 | 2.138 | -5e-07 | 0.1069 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 2.204 | 2.204 | -4.55e-07 | 0.1102 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 1.091 | 1.091 | 2.38e-07 | 0.05456 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.57e-07 | 0.1007 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.06e-06 | 0.6812 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.43e-06 | 1.362 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.16e-07 | 0.05692 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.46e-07 | 0.05707 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1e-08 | 0.1141 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.1e-08 | 0.2283 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.6 | 6.08e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 0.003028 | -1.5e-10 | 0.0001514 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 4.545 | 4.545 | 4.67e-07 | 0.2272 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.02408 | 0.02408 | -5.5e-10 | 0.001204 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.199 | 1.199 | 3.68e-07 | 0.05995 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 2.828 | 2.828 | 2.08e-07 | 0.1414 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 1.951 | 1.951 | 3.16e-07 | 0.09755 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 3.256 | 3.256 | -2.4e-07 | 0.1628 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 5.526 | 5.526 | 1.97e-07 | 0.2763 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001514 | 0.001514 | -2.1e-11 | 7.57e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.137 | 1.137 | 5.63e-07 | 0.05684 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.272 | 2.272 | -2.7e-08 | 0.1136 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 9.09 | 9.09 | 8.58e-07 | 0.4545 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 18.18 | 18.18 | 4.42e-06 | 0.909 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 1.137 | 1.137 | 2.34e-07 | 0.05684 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 2.203 | 2.203 | -1.51e-07 | 0.1101 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 2.206 | 2.206 | -1.76e-07 | 0.1103 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 0.001514 | 3.11e-10 | 7.57e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 0.006056 | -2.9e-10 | 0.0003028 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 0.01211 | -4.82e-09 | 0.0006056 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 0.02422 | 3.7e-10 | 0.001211 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 2.272 | -5.95e-07 | 0.1136 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 4.543 | 7e-08 | 0.2271 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 9.086 | 1.71e-07 | 0.4543 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001274 | 0.0001274 | 2.32e-11 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 3.406 | -4.22e-07 | 0.1703 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.165 | 1.165 | 1.95e-07 | 0.05827 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1.071 | 1.071 | 1.21e-07 | 0.05355 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 4.545 | 4.545 | -6.88e-07 | 0.2273 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 18.17 | 18.17 | 3.76e-06 | 0.9086 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.647 | 1.647 | -3.82e-07 | 0.08233 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 1.951 | 1.951 | 3.14e-07 | 0.09755 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 1.955 | 1.955 | -1.3e-07 | 0.09773 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 1.962 | 1.962 | 4.69e-07 | 0.09811 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.135 | 1.135 | 2.06e-07 | 0.05677 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 1.075 | 1.075 | -2.07e-07 | 0.05373 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 1.082 | 1.082 | -4.6e-08 | 0.05411 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.331 | 2.331 | 4.32e-07 | 0.1165 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 4.661 | 4.661 | -4.35e-07 | 0.2331 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 1.136 | 1.136 | 5.9e-08 | 0.05682 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 2.14 | 2.14 | -2.4e-07 | 0.107 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 1.072 | 1.072 | -5.22e-07 | 0.05362 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 2.013 | -5.57e-07 | 0.1007 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 6.812 | -7.92e-07 | 0.3406 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 13.62 | -5.06e-06 | 0.6812 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 27.25 | -1.43e-06 | 1.362 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 0.9669 | 1.39e-08 | 0.04834 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 1.138 | 3.16e-07 | 0.05692 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 1.141 | -4.46e-07 | 0.05707 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 2.283 | 1e-08 | 0.1141 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 4.566 | 3.1e-08 | 0.2283 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.216e+08 | 1.216e+08 | -55.6 | 6.08e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_8 (A=0 SLEEP=1) total against the reference: STA 9.09 pW, SPICE 9.09 pW, error -3.494e-05 pW against 1 pW.
- Unmodified library: v1 isobufsrc_8 (A=0 SLEEP=1) unmodified against the reference: STA 9.09 pW, SPICE 9.09 pW, error -3.494e-05 pW against 1 pW.
- Written library: v1 isobufsrc_4 (A=0 SLEEP=1) written against the reference: STA 4.545 pW, SPICE 4.545 pW, error 7.178e-06 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.2698 pW, SPICE 0.2699 pW, error -1.059e-05 pW against 0.01349 pW.
- View against the states' booking: v1 isobufsrc_1 (A=0 SLEEP=1) VPWR against the states' booking: STA 1.137 pW, SPICE 1.137 pW, error 5.63e-07 pW against 0.05684 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 0.0001274 pW
- lpflow_clkbufkapwr_1 A=0: 0.9669 pW
- lpflow_clkbufkapwr_1 A=1: 0.9669 pW
- lpflow_clkinvkapwr_1 A=0: 0.001514 pW
- lpflow_clkinvkapwr_16 A=0: 0.02422 pW
- lpflow_clkinvkapwr_2 A=0: 0.003028 pW
- lpflow_clkinvkapwr_4 A=0: 0.006056 pW
- lpflow_clkinvkapwr_8 A=0: 0.01211 pW
- lpflow_decapkapwr_12 always: 7.356e-24 pW
- lpflow_decapkapwr_3 always: 5.794e-24 pW
- lpflow_decapkapwr_4 always: 2.889e-17 pW
- lpflow_decapkapwr_6 always: 8.935e-20 pW
- lpflow_decapkapwr_8 always: -2.204e-24 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.02408 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.2698 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.1349 pW
