# Proof at ss_n40C_1v44

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v44/char.lib |
| VPWR | build/proof/ss_n40C_1v44/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v44/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v44/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v44/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 fails its screen: op does not converge, and the four observations that do read 9.278e-17 A on VPWR but leave the latch's inner nodes apart |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.58e-18 to 5.62e-18 A on VPWR, and of the second only the two settles converge |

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

73 of the 73 states walked converged and held every output at its level, in one session for each of the 31 cells.
The largest difference between the device bulk currents and I(VPB) was 3.93e-21 A (I(VPB) 1.467e-15 A), and between the supply side and the ground side 6.36e-05 pW (ground side 2.125e+07 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.3517 | 0.3517 | -3.053e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.2035 | 0.2035 | 4.945e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.758 | 1.758 | -4.159e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 | -2.231e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.1758 | 0.1758 | -5.283e-10 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.001213 | 0.001212 | 7.191e-07 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.002349 | 0.002388 | -3.949e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.2035 | 0.2035 | 2.194e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.3517 | 0.3517 | -3.018e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.2035 | 0.2035 | 4.467e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.495 | 1.495 | -2.15e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.08792 | 0.08792 | 9.394e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.1758 | 0.1758 | -1.358e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.7035 | 0.7035 | -2.353e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 1.407 | 1.407 | 1.109e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.2914 | 0.2914 | -1.185e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.08844 | 0.08844 | -4.593e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002305 | 0.0002306 | -1.333e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.758 | 1.758 | 2.666e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.2036 | 0.2036 | 3.825e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.2037 | 0.2037 | 1.837e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.1769 | 0.1769 | 1.414e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.3538 | 0.3538 | 2.928e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.2035 | 0.2035 | 2.672e-08 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.08845 | 0.08845 | -6.924e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 | 7.014e-10 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4401 | 0.4401 | 1.059e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.2036 | 0.2036 | 6.233e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.2037 | 0.2037 | -5.927e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.8792 | 0.8792 | -7.067e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 1.758 | 1.758 | 7.467e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.2037 | 0.2037 | 3.244e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.3517 | 0.3517 | -3.018e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002305 | 0.0002306 | -1.333e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.495 | 1.495 | -2.15e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 2.762e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -3.402e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.505e-10 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.08792 | 0.08792 | 9.394e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.1758 | 0.1758 | -1.358e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.7035 | 0.7035 | -2.353e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 1.407 | 1.407 | 1.109e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.2914 | 0.2914 | -1.185e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.08844 | 0.08844 | -4.593e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.2035 | 0.2035 | 4.467e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.758 | 1.758 | 2.666e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 1.819e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 6.255e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.09e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.2036 | 0.2036 | 3.825e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.2037 | 0.2037 | 1.837e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.1769 | 0.1769 | 1.414e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 0.3538 | 0.3538 | 2.928e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.2035 | 0.2035 | 2.672e-08 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.3517 | 0.3517 | -3.053e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.2035 | 0.2035 | 4.945e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.758 | 1.758 | -4.157e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 | -2.231e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.1758 | 0.1758 | -5.283e-10 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.001213 | 0.001212 | 7.191e-07 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.002349 | 0.002388 | -3.949e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.2035 | 0.2035 | 2.194e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.3517 | 0.3517 | -3.018e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.2035 | 0.2035 | 4.467e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.495 | 1.495 | -2.195e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.08792 | 0.08792 | 9.394e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.1758 | 0.1758 | -1.358e-06 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.7035 | 0.7035 | -2.353e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 1.407 | 1.407 | 1.109e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.2914 | 0.2914 | -1.185e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.08844 | 0.08844 | -4.593e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002305 | 0.0002306 | -1.333e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.758 | 1.758 | 2.686e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.2036 | 0.2036 | 3.825e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.2037 | 0.2037 | 1.837e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.1769 | 0.1769 | 1.414e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.3538 | 0.3538 | 2.928e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.2035 | 0.2035 | 2.672e-08 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.08845 | 0.08845 | -6.924e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 | 7.014e-10 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4401 | 0.4401 | 1.669e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.2036 | 0.2036 | 6.233e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.2037 | 0.2037 | -5.927e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.8792 | 0.8792 | -7.067e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 1.758 | 1.758 | 7.467e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.2037 | 0.2037 | 3.244e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.598e-06 | 4.598e-06 | 6.71e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.3517 | 0.3517 | -3.018e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002305 | 0.0002306 | -1.333e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.495 | 1.495 | -2.195e-06 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 | 3.234e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 | -4.231e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 | 1.887e-08 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.08792 | 0.08792 | 9.394e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.1758 | 0.1758 | -1.358e-06 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.7035 | 0.7035 | -2.353e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 1.407 | 1.407 | 1.109e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.2914 | 0.2914 | -1.185e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.312e-06 | 2.312e-06 | -3.176e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 9.195e-06 | 9.195e-06 | 1.363e-13 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.839e-05 | 1.839e-05 | 2.621e-13 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.679e-05 | 3.679e-05 | -2.076e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.1758 | 0.1758 | -6.782e-10 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.3517 | 0.3517 | 6.338e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.7033 | 0.7033 | -6.843e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 1.407 | 1.407 | 2.971e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.391e-06 | 2.391e-06 | -4.06e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.2637 | 0.2637 | -7.056e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.08844 | 0.08844 | -4.593e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.2035 | 0.2035 | 4.467e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.758 | 1.758 | 2.686e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2961 | 2.539e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2961 | 1.346e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2963 | -3.77e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.2036 | 0.2036 | 3.825e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.2037 | 0.2037 | 1.837e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.1769 | 0.1769 | 1.414e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 0.3538 | 0.3538 | 2.928e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.2035 | 0.2035 | 2.672e-08 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.1999 | 0.1999 | 4.902e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.5275 | 0.5275 | 2.243e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 1.055 | 1.055 | -1.654e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 2.11 | 2.11 | -3.489e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.1039 | 0.1039 | 4.389e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.08792 | 0.08792 | 2.987e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.08792 | 0.08792 | 5.727e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.1758 | 0.1758 | 7.592e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.3517 | 0.3517 | 1.518e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.924e-19 | -1.924e-19 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.035e-21 | -4.035e-21 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 7.593e-23 | -7.593e-23 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 2.802e-24 | -2.802e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.022e-25 | -3.022e-25 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.82e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.053e-08 | 0.01759 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.2035 | 0.2035 | 4.463e-08 | 0.01017 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.589e-08 | 0.01759 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.08792 | 0.08792 | -2.231e-09 | 0.004396 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.1758 | 0.1758 | -5.285e-10 | 0.008792 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.001213 | 0.001197 | 1.573e-05 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.002349 | 0.002375 | -2.646e-05 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.194e-08 | 0.01017 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.176e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.311e-13 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.621e-13 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.097e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -6.782e-10 | 0.008792 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.338e-09 | 0.01758 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.843e-08 | 0.03517 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -1.718e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.056e-09 | 0.01319 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.032e-08 | 0.01759 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.2035 | 0.2035 | 4.467e-08 | 0.01017 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -1.511e-06 | 0.004423 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.08792 | 0.08792 | -2.349e-09 | 0.004396 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.1758 | 0.1758 | 3.496e-09 | 0.008792 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.7035 | 0.7035 | 6.871e-08 | 0.03517 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 1.407 | 1.407 | 8.425e-08 | 0.07035 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.2914 | 0.2914 | -1.185e-08 | 0.01457 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.902e-08 | 0.009997 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.242e-08 | 0.02637 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.654e-07 | 0.05275 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.489e-07 | 0.1055 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.987e-09 | 0.004396 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.727e-09 | 0.004396 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.592e-09 | 0.008792 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.518e-08 | 0.01758 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.82e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.593e-09 | 0.004422 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002305 | 0.0002305 | -3.345e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.053e-08 | 0.01759 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.2036 | 0.2036 | 3.825e-08 | 0.01018 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.2037 | 0.2037 | 1.837e-09 | 0.01018 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1769 | 0.1769 | 1.414e-08 | 0.008844 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.3538 | 0.3538 | 2.928e-08 | 0.01769 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.19e-08 | 0.01017 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.176e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.311e-13 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.621e-13 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.097e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -6.782e-10 | 0.008792 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.338e-09 | 0.01758 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.843e-08 | 0.03517 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -1.718e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.056e-09 | 0.01319 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -6.576e-07 | 0.004423 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.08792 | 0.08792 | 7.014e-10 | 0.004396 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.593e-09 | 0.004422 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.3517 | 0.3517 | 1.519e-08 | 0.01758 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.2036 | 0.2036 | 2.136e-08 | 0.01018 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.2037 | 0.2037 | 8.812e-07 | 0.01018 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.8792 | 0.8792 | -7.067e-08 | 0.04396 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 1.758 | 1.758 | 7.467e-08 | 0.08792 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.2037 | 0.2037 | 1.883e-08 | 0.01018 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.902e-08 | 0.009997 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.242e-08 | 0.02637 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.654e-07 | 0.05275 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.489e-07 | 0.1055 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.987e-09 | 0.004396 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.727e-09 | 0.004396 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.592e-09 | 0.008792 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.518e-08 | 0.01758 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.82e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.032e-08 | 0.01759 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002305 | 0.0002305 | -3.345e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -1.511e-06 | 0.004423 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.762e-08 | 0.01041 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.406e-08 | 0.014 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1.17e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.459e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.08792 | 0.08792 | -2.349e-09 | 0.004396 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.1758 | 0.1758 | 3.496e-09 | 0.008792 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.7035 | 0.7035 | 6.871e-08 | 0.03517 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 1.407 | 1.407 | 8.425e-08 | 0.07035 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.2914 | 0.2914 | -1.185e-08 | 0.01457 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.176e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.311e-13 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.621e-13 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.097e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -6.782e-10 | 0.008792 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.338e-09 | 0.01758 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.843e-08 | 0.03517 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -1.718e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.056e-09 | 0.01319 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.593e-09 | 0.004422 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.2035 | 0.2035 | 4.467e-08 | 0.01017 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.053e-08 | 0.01759 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.407 | 1.407 | 2.971e-07 | 0.07033 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.436e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.279e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.108e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.2036 | 0.2036 | 3.825e-08 | 0.01018 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.2037 | 0.2037 | 1.837e-09 | 0.01018 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1769 | 0.1769 | 1.414e-08 | 0.008844 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.3538 | 0.3538 | 2.928e-08 | 0.01769 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.19e-08 | 0.01017 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.902e-08 | 0.009997 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.242e-08 | 0.02637 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.654e-07 | 0.05275 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.489e-07 | 0.1055 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.389e-08 | 0.005196 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.987e-09 | 0.004396 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.727e-09 | 0.004396 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.592e-09 | 0.008792 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.518e-08 | 0.01758 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 6.841e-25 | -6.841e-25 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -7.178e-26 | 7.178e-26 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.413e-25 | 1.413e-25 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 3.137e-26 | -3.137e-26 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 2.468e-27 | -2.468e-27 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.391 | 1.062e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.8e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.05e-08 | 0.01759 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.2035 | 0.2035 | 4.6e-08 | 0.01017 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.92e-08 | 0.01759 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.08792 | 0.08792 | -2.23e-09 | 0.004396 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.1758 | 0.1758 | -5e-10 | 0.008792 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.001213 | 0.001213 | 1.22e-10 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.002349 | 0.002349 | -3.63e-10 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.19e-08 | 0.01017 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.17e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.36e-13 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.7e-13 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.08e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -7e-10 | 0.008792 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.3e-09 | 0.01758 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.84e-08 | 0.03517 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -4.06e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.1e-09 | 0.01319 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.03e-08 | 0.01759 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.2035 | 0.2035 | 4.47e-08 | 0.01017 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -1.046e-08 | 0.004423 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.08792 | 0.08792 | -2.35e-09 | 0.004396 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.1758 | 0.1758 | 3.5e-09 | 0.008792 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.7035 | 0.7035 | 6.87e-08 | 0.03517 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 1.407 | 1.407 | 8.4e-08 | 0.07035 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.2914 | 0.2914 | -1.18e-08 | 0.01457 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.9e-08 | 0.009997 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.24e-08 | 0.02637 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.65e-07 | 0.05275 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.49e-07 | 0.1055 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.99e-09 | 0.004396 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.73e-09 | 0.004396 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.6e-09 | 0.008792 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.52e-08 | 0.01758 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.39 | 1.062e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.8e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.59e-09 | 0.004422 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002305 | 0.0002305 | -2.5e-12 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.05e-08 | 0.01759 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.2036 | 0.2036 | 3.83e-08 | 0.01018 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.2037 | 0.2037 | 1.8e-09 | 0.01018 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1769 | 0.1769 | 1.41e-08 | 0.008844 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.3538 | 0.3538 | 2.93e-08 | 0.01769 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.19e-08 | 0.01017 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.17e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.36e-13 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.7e-13 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.08e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -7e-10 | 0.008792 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.3e-09 | 0.01758 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.84e-08 | 0.03517 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -4.06e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.1e-09 | 0.01319 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -3.71e-09 | 0.004423 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.08792 | 0.08792 | 7e-10 | 0.004396 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.59e-09 | 0.004422 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.3517 | 0.3517 | 1.52e-08 | 0.01758 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.2036 | 0.2036 | -3.35e-08 | 0.01018 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.2037 | 0.2037 | 1.41e-08 | 0.01018 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.8792 | 0.8792 | -7.07e-08 | 0.04396 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 1.758 | 1.758 | 7.5e-08 | 0.08792 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.2037 | 0.2037 | 2.67e-08 | 0.01018 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.9e-08 | 0.009997 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.24e-08 | 0.02637 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.65e-07 | 0.05275 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.49e-07 | 0.1055 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.99e-09 | 0.004396 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.73e-09 | 0.004396 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.6e-09 | 0.008792 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.52e-08 | 0.01758 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.39 | 1.062e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.598e-06 | 4.598e-06 | 6.8e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.3517 | 0.3517 | -4.03e-08 | 0.01759 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002305 | 0.0002305 | -2.5e-12 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.08845 | 0.08845 | -1.046e-08 | 0.004423 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.2082 | 0.2082 | 2.76e-08 | 0.01041 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.2801 | 0.2801 | -3.41e-08 | 0.014 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.4559 | 0.4559 | 1e-10 | 0.0228 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.312e-06 | 2.312e-06 | -1.46e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.08792 | 0.08792 | -2.35e-09 | 0.004396 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.1758 | 0.1758 | 3.5e-09 | 0.008792 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.7035 | 0.7035 | 6.87e-08 | 0.03517 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 1.407 | 1.407 | 8.4e-08 | 0.07035 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.2914 | 0.2914 | -1.18e-08 | 0.01457 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.312e-06 | 2.312e-06 | -3.17e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 9.195e-06 | 9.195e-06 | 1.36e-13 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.839e-05 | 1.839e-05 | 2.7e-13 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.679e-05 | 3.679e-05 | -2.08e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 0.1758 | -7e-10 | 0.008792 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 0.3517 | 6.3e-09 | 0.01758 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 0.7033 | -6.84e-08 | 0.03517 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.391e-06 | 2.391e-06 | -4.06e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 0.2637 | -7.1e-09 | 0.01319 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.08844 | 0.08844 | -4.59e-09 | 0.004422 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.2035 | 0.2035 | 4.47e-08 | 0.01017 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.3517 | 0.3517 | -3.05e-08 | 0.01759 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.407 | 1.407 | 2.97e-07 | 0.07033 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.2082 | 0.2082 | 2.63e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.2082 | 0.2082 | 1.44e-08 | 0.01041 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.2083 | 0.2083 | -2.28e-08 | 0.01042 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.08792 | 0.08792 | -8.11e-09 | 0.004396 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.2036 | 0.2036 | 3.83e-08 | 0.01018 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.2037 | 0.2037 | 1.8e-09 | 0.01018 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1769 | 0.1769 | 1.41e-08 | 0.008844 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.3538 | 0.3538 | 2.93e-08 | 0.01769 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.2035 | 0.2035 | 2.19e-08 | 0.01017 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 0.1999 | 4.9e-08 | 0.009997 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 0.5275 | 2.24e-08 | 0.02637 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 1.055 | -1.65e-07 | 0.05275 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 2.11 | 2.11 | -3.49e-07 | 0.1055 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 0.1039 | 4.39e-08 | 0.005196 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 0.08792 | 2.99e-09 | 0.004396 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 0.08792 | 5.73e-09 | 0.004396 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 0.1758 | 7.6e-09 | 0.008792 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 0.3517 | 1.52e-08 | 0.01758 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 2.125e+07 | 2.125e+07 | -2.39 | 1.062e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.002349 pW, SPICE 0.002388 pW, error -3.949e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.002349 pW, SPICE 0.002388 pW, error -3.949e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.002349 pW, SPICE 0.002375 pW, error -2.646e-05 pW against 0.001 pW.
- View against the states' booking: v0 clkbufkapwr_1 (A=0) KAPWR against the states' booking: STA 0.1039 pW, SPICE 0.1039 pW, error 4.39e-08 pW against 0.005196 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 2.391e-06 pW
- lpflow_clkbufkapwr_1 A=0: 0.1039 pW
- lpflow_clkbufkapwr_1 A=1: 0.1039 pW
- lpflow_clkbufkapwr_16 A=1: 0.3517 pW
- lpflow_clkbufkapwr_2 A=0: 0.1758 pW
- lpflow_clkbufkapwr_2 A=1: 0.08792 pW
- lpflow_clkbufkapwr_4 A=0: 0.3517 pW
- lpflow_clkbufkapwr_4 A=1: 0.08792 pW
- lpflow_clkbufkapwr_8 A=0: 0.7033 pW
- lpflow_clkbufkapwr_8 A=1: 0.1758 pW
- lpflow_clkinvkapwr_1 A=0: 2.312e-06 pW
- lpflow_clkinvkapwr_1 A=1: 0.1999 pW
- lpflow_clkinvkapwr_16 A=0: 3.679e-05 pW
- lpflow_clkinvkapwr_2 A=0: 4.598e-06 pW
- lpflow_clkinvkapwr_2 A=1: 0.2637 pW
- lpflow_clkinvkapwr_4 A=0: 9.195e-06 pW
- lpflow_clkinvkapwr_4 A=1: 0.5275 pW
- lpflow_clkinvkapwr_8 A=0: 1.839e-05 pW
- lpflow_decapkapwr_12 always: 3.022e-25 pW
- lpflow_decapkapwr_3 always: 1.924e-19 pW
- lpflow_decapkapwr_4 always: 4.035e-21 pW
- lpflow_decapkapwr_6 always: 7.593e-23 pW
- lpflow_decapkapwr_8 always: 2.802e-24 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.2035 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=1: 0.2914 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.2035 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.2037 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.08792 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.0002306 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.2035 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.2035 pW
- lpflow_isobufsrc_1 A=0 SLEEP=0: 0.08792 pW
- lpflow_isobufsrc_1 A=0 SLEEP=1: 0.08792 pW
- lpflow_isobufsrc_1 A=1 SLEEP=0: 0.2036 pW
- lpflow_isobufsrc_1 A=1 SLEEP=1: 0.2036 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.002388 pW
- lpflow_isobufsrc_16 A=1 SLEEP=0: 0.3538 pW
- lpflow_isobufsrc_2 A=0 SLEEP=0: 0.1758 pW
- lpflow_isobufsrc_2 A=0 SLEEP=1: 0.1758 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.2037 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.2037 pW
- lpflow_isobufsrc_4 A=0 SLEEP=0: 0.3517 pW
- lpflow_isobufsrc_4 A=0 SLEEP=1: 0.3517 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.08844 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.08845 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.001212 pW
- lpflow_isobufsrc_8 A=0 SLEEP=1: 0.7035 pW
- lpflow_isobufsrc_8 A=1 SLEEP=0: 0.1769 pW
- lpflow_isobufsrc_8 A=1 SLEEP=1: 0.8792 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=0: 0.4401 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.2082 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=1: 0.2961 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=0: 0.2801 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=1: 0.2961 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=0: 0.4559 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=1: 0.2963 pW
- lpflow_lsbuf_lh_isowell_4 A=0: 0.4559 pW
- lpflow_lsbuf_lh_isowell_4 A=1: 0.2963 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.2082 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=1: 0.2961 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=0: 0.2801 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=1: 0.2961 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=0: 0.4559 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=1: 0.2963 pW
