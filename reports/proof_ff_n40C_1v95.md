# Proof at ff_n40C_1v95

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_n40C_1v95/char.lib |
| VPWR | build/proof/ff_n40C_1v95/view_VPWR.lib |
| KAPWR | build/proof/ff_n40C_1v95/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_n40C_1v95/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_n40C_1v95/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 fails its screen: only op and op_gmin keep Q, op_src and settle_low do not converge and settle_high loses Q (0.743 V) |
| lpflow_decapkapwr_3 | its run at ten times gmin does not converge, so its shares under the resolve floor can't be shown to have no DC path, and its total reads -2.9e-247 W |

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

80 of the 80 states walked converged and held every output at its level, in one session for each of the 32 cells.
The largest difference between the device bulk currents and I(VPB) was 4.79e-20 A (I(VPB) 4.883e-12 A), and between the supply side and the ground side 0.00046 pW (ground side 2.168e+08 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 39.51 | 39.51 | -2.904e-06 | 1.976 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 9.289 | 9.289 | 1.503e-06 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 197.5 | 197.5 | -1.788e-05 | 9.877 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 9.879 | 9.879 | -4.17e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 19.76 | 19.76 | -1.978e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1.915 | 1.915 | -9.539e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 3.831 | 3.831 | 9.98e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 9.876 | 9.876 | 2.076e-06 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 9.881 | 9.881 | 2.683e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 9.292 | 9.292 | 4.773e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v0 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v0 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 39.51 | 39.51 | -1.913e-05 | 1.976 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 9.289 | 9.289 | -4.673e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 168.9 | 168.9 | 5.992e-06 | 8.443 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 9.879 | 9.879 | 7.617e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 19.76 | 19.76 | 1.46e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 79.02 | 79.02 | 5.437e-05 | 3.951 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 158 | 158 | 1.16e-05 | 7.902 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 9.879 | 9.879 | -4.272e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 19.16 | 19.16 | 2.719e-06 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 19.16 | 19.16 | 1.111e-06 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v1 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v1 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v1 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 9.925 | 9.925 | -8.368e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.2795 | 0.2795 | -9.936e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 197.5 | 197.5 | 2.952e-06 | 9.877 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 9.296 | 9.296 | -5.989e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 9.308 | 9.308 | -6.472e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 19.85 | 19.85 | -1.371e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 9.878 | 9.878 | -6.566e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 18.58 | 18.58 | 1.742e-06 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 9.292 | 9.292 | 1.351e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v2 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v2 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 10.83 | 10.83 | -7.257e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 9.881 | 9.881 | -3.172e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 49.47 | 49.47 | -3.227e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 9.521 | 9.521 | -1.929e-06 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 9.759 | 9.759 | -5.953e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 98.76 | 98.76 | 3.921e-06 | 4.938 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 197.5 | 197.5 | 2.144e-05 | 9.876 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 18.57 | 18.57 | 4.206e-06 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 19.16 | 19.16 | 3.639e-06 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 9.563 | 9.563 | -1.719e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v3 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v3 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v3 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 39.51 | 39.51 | -1.913e-05 | 1.976 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.2795 | 0.2795 | -9.936e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 168.9 | 168.9 | 5.992e-06 | 8.443 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 2.474e-06 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 9.879 | 9.879 | 7.617e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 19.76 | 19.76 | 1.46e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 79.02 | 79.02 | 5.437e-05 | 3.951 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 158 | 158 | 1.16e-05 | 7.902 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 9.879 | 9.879 | -4.272e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 19.16 | 19.16 | 2.719e-06 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 19.16 | 19.16 | 1.111e-06 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v4 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v4 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 9.925 | 9.925 | -8.368e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 9.289 | 9.289 | -4.673e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 197.5 | 197.5 | 2.952e-06 | 9.877 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.155e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 4.605e-06 | 1.336 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -2.732e-06 | 1.337 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 9.296 | 9.296 | -5.989e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 9.308 | 9.308 | -6.472e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 19.85 | 19.85 | -1.371e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 9.878 | 9.878 | -6.566e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 18.58 | 18.58 | 1.742e-06 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 9.292 | 9.292 | 1.351e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v5 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v5 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v5 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 39.51 | 39.51 | -2.904e-06 | 1.976 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 9.289 | 9.289 | 1.503e-06 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 197.5 | 197.5 | -1.718e-05 | 9.877 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 9.879 | 9.879 | -4.17e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 19.76 | 19.76 | -1.978e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 1.915 | 1.915 | -9.539e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 3.831 | 3.831 | 9.98e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 9.876 | 9.876 | 2.076e-06 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 9.881 | 9.881 | 2.683e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 9.292 | 9.292 | 4.773e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v0 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v0 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 39.51 | 39.51 | -1.913e-05 | 1.976 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 9.289 | 9.289 | -4.673e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 168.9 | 168.9 | 2.792e-06 | 8.443 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 9.879 | 9.879 | 7.617e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 19.76 | 19.76 | 1.46e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 79.02 | 79.02 | 5.437e-05 | 3.951 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 158 | 158 | 1.16e-05 | 7.902 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 9.879 | 9.879 | -4.272e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 19.16 | 19.16 | 2.719e-06 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 19.16 | 19.16 | 1.111e-06 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v1 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v1 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v1 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 9.925 | 9.925 | -8.368e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.2795 | 0.2795 | -9.936e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 197.5 | 197.5 | -3.348e-06 | 9.877 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 9.296 | 9.296 | -5.989e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 9.308 | 9.308 | -6.472e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 19.85 | 19.85 | -1.371e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 9.878 | 9.878 | -6.566e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 18.58 | 18.58 | 1.742e-06 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 9.292 | 9.292 | 1.351e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v2 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v2 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 10.83 | 10.83 | -7.257e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 9.881 | 9.881 | -3.172e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 49.47 | 49.47 | -4.137e-06 | 2.474 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 9.521 | 9.521 | -1.929e-06 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 9.759 | 9.759 | -5.953e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 98.76 | 98.76 | 3.921e-06 | 4.938 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 197.5 | 197.5 | 2.144e-05 | 9.876 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 18.57 | 18.57 | 4.206e-06 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 19.16 | 19.16 | 3.639e-06 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 9.563 | 9.563 | -1.719e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v3 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v3 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v3 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.005004 | 0.005004 | -1.043e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 39.51 | 39.51 | -1.913e-05 | 1.976 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.2795 | 0.2795 | -9.936e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 168.9 | 168.9 | 2.792e-06 | 8.443 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 | 1.609e-06 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 | 3.76e-06 | 1.409 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 | -2.395e-06 | 2.397 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 9.879 | 9.879 | 7.617e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 19.76 | 19.76 | 1.46e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 79.02 | 79.02 | 5.437e-05 | 3.951 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 158 | 158 | 1.16e-05 | 7.902 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 9.879 | 9.879 | -4.272e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 19.16 | 19.16 | 2.719e-06 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 19.16 | 19.16 | 1.111e-06 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.002502 | 0.002502 | 1.281e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.01001 | 0.01001 | 2.291e-09 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.02002 | 0.02002 | 4.682e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.04004 | 0.04004 | -2.899e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 8.405 | 8.405 | -9.966e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 19.76 | 19.76 | 3.409e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v4 | clkbufkapwr_8 | A=0 | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v4 | clkbufkapwr_16 | A=0 | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 | -1.548e-12 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 9.925 | 9.925 | -8.368e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 9.289 | 9.289 | -4.673e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 197.5 | 197.5 | -3.348e-06 | 9.877 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 26.72 | 2.995e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 26.72 | 5.445e-06 | 1.336 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 26.73 | 26.73 | -3.592e-06 | 1.337 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 9.296 | 9.296 | -5.989e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 9.308 | 9.308 | -6.472e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 19.85 | 19.85 | -1.371e-07 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 9.878 | 9.878 | -6.566e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 18.58 | 18.58 | 1.742e-06 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 9.292 | 9.292 | 1.351e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 17.51 | 17.51 | -2.815e-06 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v5 | clkinvkapwr_8 | A=1 | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v5 | clkinvkapwr_16 | A=1 | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v5 | clkbufkapwr_1 | A=1 | 8.405 | 8.405 | -9.999e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 9.881 | 9.881 | -1.365e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 9.886 | 9.886 | -8.226e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 19.77 | 19.77 | -5.076e-06 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.185e-25 | -4.185e-25 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 2.051e-18 | -2.051e-18 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 1.482e-23 | -1.482e-23 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -9.132e-24 | 9.132e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.043e-10 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.904e-06 | 1.976 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 9.289 | 9.289 | 7.41e-07 | 0.4645 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.234e-06 | 1.976 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 158 | 158 | 5.857e-06 | 7.902 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 9.879 | 9.879 | -4.17e-07 | 0.4939 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 19.76 | 19.76 | -1.978e-08 | 0.9878 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1.915 | 1.915 | 1.239e-05 | 0.09577 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 3.831 | 3.831 | 3.432e-05 | 0.1915 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 9.876 | 9.876 | -3.363e-07 | 0.4938 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 9.881 | 9.881 | 2.925e-07 | 0.494 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 9.292 | 9.292 | 4.773e-07 | 0.4646 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.281e-10 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.291e-09 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.682e-09 | 0.001001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.899e-09 | 0.002002 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -9.96e-08 | 0.4203 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.409e-07 | 0.9878 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.548e-12 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.169e-06 | 1.976 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.289 | 9.289 | -4.673e-07 | 0.4645 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | -4.197e-06 | 0.5414 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 9.879 | 9.879 | -7.068e-07 | 0.4939 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 19.76 | 19.76 | -6.195e-07 | 0.9878 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 79.02 | 79.02 | -1.597e-06 | 3.951 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 158 | 158 | -2.016e-06 | 7.902 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 9.879 | 9.879 | -4.272e-07 | 0.4939 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 19.16 | 19.16 | 4.232e-07 | 0.958 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 19.16 | 19.16 | 1.111e-06 | 0.9582 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.815e-06 | 0.8755 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -9.992e-08 | 0.4203 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.365e-07 | 0.4941 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.226e-07 | 0.4943 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.076e-06 | 0.9886 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.043e-10 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.368e-08 | 0.4963 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2795 | 0.2795 | -2.02e-07 | 0.01397 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.904e-06 | 1.976 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 158 | 158 | 5.856e-06 | 7.902 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.296 | 9.296 | -5.99e-07 | 0.4648 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 9.308 | 9.308 | -6.465e-08 | 0.4654 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 19.85 | 19.85 | -1.371e-07 | 0.9925 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 9.878 | 9.878 | -6.535e-07 | 0.4939 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 18.58 | 18.58 | 1.742e-06 | 0.9288 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 9.292 | 9.292 | -5.504e-08 | 0.4646 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.281e-10 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.291e-09 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.682e-09 | 0.001001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.899e-09 | 0.002002 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -9.96e-08 | 0.4203 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.409e-07 | 0.9878 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.548e-12 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | -4.683e-06 | 0.5414 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 9.881 | 9.881 | -3.173e-07 | 0.4941 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.368e-08 | 0.4963 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 39.55 | 39.55 | -3.144e-06 | 1.977 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 9.521 | 9.521 | -1.094e-06 | 0.4761 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 9.759 | 9.759 | -1.023e-06 | 0.488 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 98.76 | 98.76 | 3.921e-06 | 4.938 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 197.5 | 197.5 | 2.144e-05 | 9.876 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 18.57 | 18.57 | 4.206e-06 | 0.9286 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 19.16 | 19.16 | 3.639e-06 | 0.9581 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 9.563 | 9.563 | -3.151e-07 | 0.4781 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.815e-06 | 0.8755 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -9.992e-08 | 0.4203 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.365e-07 | 0.4941 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.226e-07 | 0.4943 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.076e-06 | 0.9886 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.043e-10 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.169e-06 | 1.976 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2795 | 0.2795 | -2.02e-07 | 0.01397 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | -4.197e-06 | 0.5414 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.474e-06 | 0.8419 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.525e-06 | 1.409 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.642e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 9.879 | 9.879 | -7.068e-07 | 0.4939 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 19.76 | 19.76 | -6.195e-07 | 0.9878 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 79.02 | 79.02 | -1.597e-06 | 3.951 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 158 | 158 | -2.016e-06 | 7.902 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 9.879 | 9.879 | -4.272e-07 | 0.4939 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 19.16 | 19.16 | 4.232e-07 | 0.958 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 19.16 | 19.16 | 1.111e-06 | 0.9582 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.281e-10 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.291e-09 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.682e-09 | 0.001001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.899e-09 | 0.002002 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -9.96e-08 | 0.4203 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.409e-07 | 0.9878 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.546e-06 | 1.975 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.871e-06 | 3.951 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.858e-06 | 7.902 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.548e-12 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.097e-06 | 1.481 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.368e-08 | 0.4963 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.289 | 9.289 | -4.673e-07 | 0.4645 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.904e-06 | 1.976 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 158 | 158 | 5.856e-06 | 7.902 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.467e-06 | 0.8419 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.917e-06 | 0.8422 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.125e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.296 | 9.296 | -5.99e-07 | 0.4648 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 9.308 | 9.308 | -6.465e-08 | 0.4654 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 19.85 | 19.85 | -1.371e-07 | 0.9925 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 39.7 | 39.7 | -2.742e-07 | 1.985 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 9.878 | 9.878 | -6.535e-07 | 0.4939 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 18.58 | 18.58 | 1.742e-06 | 0.9288 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 9.292 | 9.292 | -5.504e-08 | 0.4646 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.815e-06 | 0.8755 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.145e-06 | 2.963 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.312e-06 | 5.926 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.961e-05 | 11.85 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -9.992e-08 | 0.4203 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.365e-07 | 0.4941 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.226e-07 | 0.4943 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.076e-06 | 0.9886 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.151e-06 | 1.977 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 1.113e-24 | -1.113e-24 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | 2.953e-24 | -2.953e-24 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.705e-24 | 1.705e-24 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -2.437e-25 | 2.437e-25 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.63 | 1.084e+07 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.04e-10 | 0.0002502 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.9e-06 | 1.976 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 9.289 | 9.289 | 7.55e-07 | 0.4645 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.17e-06 | 1.976 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 9.879 | 9.879 | -4.17e-07 | 0.4939 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 19.76 | 19.76 | -2e-08 | 0.9878 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 1.915 | 1.915 | -5.6e-07 | 0.09577 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 3.831 | 3.831 | -4.71e-07 | 0.1915 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 9.876 | 9.876 | 2.63e-07 | 0.4938 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 9.881 | 9.881 | 3.7e-08 | 0.494 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 9.292 | 9.292 | 4.77e-07 | 0.4646 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.28e-10 | 0.0001251 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.29e-09 | 0.0005004 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.68e-09 | 0.001001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.9e-09 | 0.002002 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.4e-07 | 0.9878 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.55e-06 | 1.975 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.87e-06 | 3.951 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.6e-12 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.1e-06 | 1.481 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.23e-06 | 1.976 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.289 | 9.289 | -4.67e-07 | 0.4645 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | -3.57e-06 | 0.5414 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 9.879 | 9.879 | -7.07e-07 | 0.4939 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 19.76 | 19.76 | -6.4e-07 | 0.9878 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 79.02 | 79.02 | -1.24e-06 | 3.951 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 158 | 158 | -7e-07 | 7.902 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 9.879 | 9.879 | -4.27e-07 | 0.4939 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 19.16 | 19.16 | 2.32e-06 | 0.958 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 19.16 | 19.16 | 1.11e-06 | 0.9582 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.81e-06 | 0.8755 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.15e-06 | 2.963 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.3e-06 | 5.926 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.96e-05 | 11.85 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.37e-07 | 0.4941 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.23e-07 | 0.4943 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.08e-06 | 0.9886 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.15e-06 | 1.977 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.6 | 1.084e+07 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.04e-10 | 0.0002502 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.4e-08 | 0.4963 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2795 | 0.2795 | 2.36e-08 | 0.01397 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.9e-06 | 1.976 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.296 | 9.296 | -5.99e-07 | 0.4648 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 9.308 | 9.308 | -6.5e-08 | 0.4654 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 19.85 | 19.85 | -1.4e-07 | 0.9925 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 39.7 | 39.7 | -2.7e-07 | 1.985 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 9.878 | 9.878 | -7.92e-07 | 0.4939 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 18.58 | 18.58 | 1.74e-06 | 0.9288 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 9.292 | 9.292 | -5.4e-08 | 0.4646 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.28e-10 | 0.0001251 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.29e-09 | 0.0005004 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.68e-09 | 0.001001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.9e-09 | 0.002002 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.4e-07 | 0.9878 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.55e-06 | 1.975 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.87e-06 | 3.951 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.6e-12 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.1e-06 | 1.481 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | 1.5e-06 | 0.5414 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 9.881 | 9.881 | -3.17e-07 | 0.4941 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.4e-08 | 0.4963 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 39.55 | 39.55 | -3.14e-06 | 1.977 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 9.521 | 9.521 | -1.188e-06 | 0.4761 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 9.759 | 9.759 | -3.44e-07 | 0.488 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 98.76 | 98.76 | 3.92e-06 | 4.938 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 197.5 | 197.5 | 2.14e-05 | 9.876 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 18.57 | 18.57 | 4.21e-06 | 0.9286 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 19.16 | 19.16 | 3.64e-06 | 0.9581 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 9.563 | 9.563 | -3.44e-07 | 0.4781 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.81e-06 | 0.8755 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.15e-06 | 2.963 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.3e-06 | 5.926 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.96e-05 | 11.85 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.37e-07 | 0.4941 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.23e-07 | 0.4943 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.08e-06 | 0.9886 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.15e-06 | 1.977 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.6 | 1.084e+07 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 0.005004 | -1.04e-10 | 0.0002502 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 39.51 | 39.51 | -4.23e-06 | 1.976 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2795 | 0.2795 | 2.36e-08 | 0.01397 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 10.83 | 10.83 | -3.57e-06 | 0.5414 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 28.19 | 28.19 | 4.53e-06 | 1.409 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 47.94 | 47.94 | -1.63e-06 | 2.397 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.002502 | 0.002502 | -2.64e-10 | 0.0001251 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 9.879 | 9.879 | -7.07e-07 | 0.4939 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 19.76 | 19.76 | -6.4e-07 | 0.9878 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 79.02 | 79.02 | -1.24e-06 | 3.951 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 158 | 158 | -7e-07 | 7.902 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 9.879 | 9.879 | -4.27e-07 | 0.4939 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 19.16 | 19.16 | 2.32e-06 | 0.958 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 19.16 | 19.16 | 1.11e-06 | 0.9582 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 0.002502 | 1.28e-10 | 0.0001251 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 0.01001 | 2.29e-09 | 0.0005004 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 0.02002 | 4.68e-09 | 0.001001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 0.04004 | -2.9e-09 | 0.002002 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 19.76 | 3.4e-07 | 0.9878 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 39.51 | 1.55e-06 | 1.975 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 79.02 | -3.87e-06 | 3.951 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001533 | 0.0001533 | -1.6e-12 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 29.63 | -1.1e-06 | 1.481 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 9.925 | 9.925 | -8.4e-08 | 0.4963 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 9.289 | 9.289 | -4.67e-07 | 0.4645 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 39.51 | 39.51 | -2.9e-06 | 1.976 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 158 | 158 | 5.9e-06 | 7.902 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 16.84 | 16.84 | 2.47e-06 | 0.8419 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 16.84 | 16.84 | 4.92e-06 | 0.8422 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 16.86 | 16.86 | -2.42e-06 | 0.8429 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 9.876 | 9.876 | -3.12e-07 | 0.4938 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 9.296 | 9.296 | -5.99e-07 | 0.4648 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 9.308 | 9.308 | -6.5e-08 | 0.4654 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 19.85 | 19.85 | -1.4e-07 | 0.9925 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 39.7 | 39.7 | -2.7e-07 | 1.985 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 9.878 | 9.878 | -7.92e-07 | 0.4939 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 18.58 | 18.58 | 1.74e-06 | 0.9288 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 9.292 | 9.292 | -5.4e-08 | 0.4646 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 17.51 | -2.81e-06 | 0.8755 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 59.26 | -2.15e-06 | 2.963 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 118.5 | 9.3e-06 | 5.926 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 237 | 237 | 1.96e-05 | 11.85 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 8.405 | -1e-07 | 0.4203 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 9.881 | -1.37e-07 | 0.4941 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 9.886 | -8.23e-07 | 0.4943 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 19.77 | -5.08e-06 | 0.9886 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 39.55 | -3.15e-06 | 1.977 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.168e+08 | 2.168e+08 | 18.6 | 1.084e+07 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 3.831 pW, SPICE 3.831 pW, error 9.98e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 3.831 pW, SPICE 3.831 pW, error 9.98e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 3.831 pW, SPICE 3.831 pW, error 3.432e-05 pW against 0.1915 pW.
- View against the states' booking: v1 isobufsrckapwr_16 (A=1 SLEEP=1) VPWR against the states' booking: STA 10.83 pW, SPICE 10.83 pW, error -3.57e-06 pW against 0.5414 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 0.0001533 pW
- lpflow_clkinvkapwr_1 A=0: 0.002502 pW
- lpflow_clkinvkapwr_16 A=0: 0.04004 pW
- lpflow_clkinvkapwr_2 A=0: 0.005004 pW
- lpflow_clkinvkapwr_4 A=0: 0.01001 pW
- lpflow_clkinvkapwr_8 A=0: 0.02002 pW
- lpflow_decapkapwr_12 always: -9.132e-24 pW
- lpflow_decapkapwr_4 always: 4.185e-25 pW
- lpflow_decapkapwr_6 always: 2.051e-18 pW
- lpflow_decapkapwr_8 always: 1.482e-23 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.2795 pW
