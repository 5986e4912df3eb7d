# Proof at ss_n40C_1v28

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v28/char.lib |
| VPWR | build/proof/ss_n40C_1v28/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v28/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v28/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v28/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 and D=0 SLEEP_B=0 Q=1 fail their screen: the five observations of the first spread from 7.19e-18 to 8.74e-18 A on VPWR, and of the second only op_src keeps Q |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 fails its screen: only settle_high converges |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 fails its screen: no observation converges |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 3.94e-18 to 4.90e-18 A on VPWR, and of the second only the two settles converge |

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

65 of the 65 states walked converged and held every output at its level, in one session for each of the 29 cells.
The largest difference between the device bulk currents and I(VPB) was 2.52e-19 A (I(VPB) 1.068e-16 A), and between the supply side and the ground side -2.46e-05 pW (ground side 0.1075 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.05374 | 0.05374 | -1.062e-09 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.03111 | 0.03111 | 5.922e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 0.2685 | 0.2685 | -1.255e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.02685 | 0.02685 | -4.23e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0002203 | 0.0002276 | -7.317e-06 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.03111 | 0.03111 | 2.073e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.05374 | 0.05374 | -1.486e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.03111 | 0.03111 | 1.779e-09 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.2283 | 0.2283 | 6.32e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.02685 | 0.02685 | 7.95e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.1075 | 0.1075 | -2.456e-05 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.04449 | 0.04449 | -1.833e-09 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.0138 | 0.0138 | -4.307e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 6.501e-05 | 6.506e-05 | -5.416e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.2685 | 0.2685 | 5.633e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.03125 | 0.03125 | 2.372e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.02759 | 0.02759 | -6.01e-09 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.03111 | 0.03111 | -3.885e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.01349 | 0.01349 | -4.246e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.01343 | 0.01343 | -4.431e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.06752 | 0.06752 | -8.923e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.03109 | 0.03109 | -4.655e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.1342 | 0.1342 | -3.884e-09 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.03113 | 0.03113 | 2.752e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.05374 | 0.05374 | -1.486e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 6.501e-05 | 6.506e-05 | -5.416e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.2283 | 0.2283 | 6.32e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 1.696e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -3.678e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | -6.169e-10 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.02685 | 0.02685 | 7.95e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.1075 | 0.1075 | -2.456e-05 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.04449 | 0.04449 | -1.833e-09 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.0138 | 0.0138 | -4.307e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.03111 | 0.03111 | 1.779e-09 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.2685 | 0.2685 | 5.633e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 4.102e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 2.598e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | -9.602e-10 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.03125 | 0.03125 | 2.372e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.02759 | 0.02759 | -6.01e-09 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.03111 | 0.03111 | -3.885e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.05374 | 0.05374 | -1.062e-09 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.03111 | 0.03111 | 5.922e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 0.2685 | 0.2685 | -1.261e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | 7.216e-11 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.02685 | 0.02685 | -4.23e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0002203 | 0.0002276 | -7.317e-06 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.03111 | 0.03111 | 2.073e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.05374 | 0.05374 | -1.486e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.03111 | 0.03111 | 1.779e-09 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.2283 | 0.2283 | 6.415e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.02685 | 0.02685 | 7.95e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.1075 | 0.1075 | -2.456e-05 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.04449 | 0.04449 | -1.833e-09 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.0138 | 0.0138 | -4.307e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 6.501e-05 | 6.506e-05 | -5.416e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.2685 | 0.2685 | 1.293e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | 7.216e-11 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.03125 | 0.03125 | 2.372e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.02759 | 0.02759 | -6.01e-09 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.03111 | 0.03111 | -3.885e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.01349 | 0.01349 | -4.246e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.01343 | 0.01343 | -4.431e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.06752 | 0.06752 | -1.052e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.03109 | 0.03109 | -4.655e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.1342 | 0.1342 | -3.884e-09 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.03113 | 0.03113 | 2.752e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 3.607e-06 | 3.607e-06 | -2.326e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.05374 | 0.05374 | -1.486e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 6.501e-05 | 6.506e-05 | -5.416e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.2283 | 0.2283 | 6.415e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 | 2.385e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 | -2.889e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.0698 | 0.0698 | 7.217e-11 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.0698 | 0.0698 | 7.216e-11 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.02685 | 0.02685 | 7.95e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.1075 | 0.1075 | -2.456e-05 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.04449 | 0.04449 | -1.833e-09 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 1.815e-06 | 1.815e-06 | -2.749e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 7.213e-06 | 7.213e-06 | -5.848e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.443e-05 | 1.443e-05 | 4.828e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 2.886e-05 | 2.886e-05 | 2.593e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.02685 | 0.02685 | -4.482e-09 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.0537 | 0.0537 | -3.478e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.1074 | 0.1074 | -4.365e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.2148 | 0.2148 | 6.695e-09 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 1.91e-06 | 1.91e-06 | 3.207e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.04027 | 0.04027 | -4.979e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.0138 | 0.0138 | -4.307e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.03111 | 0.03111 | 1.779e-09 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.2685 | 0.2685 | 1.293e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.04539 | 5.802e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.04544 | 8.977e-10 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.04553 | 8.398e-10 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.03125 | 0.03125 | 2.372e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.02759 | 0.02759 | -6.01e-09 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.03111 | 0.03111 | -3.885e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.03053 | 0.03053 | 1.382e-09 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.08054 | 0.08054 | -4.58e-09 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.1611 | 0.1611 | -6.178e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 0.3222 | 0.3222 | 5.211e-09 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.01588 | 0.01588 | 2.778e-09 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.01343 | 0.01343 | -2.459e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.01343 | 0.01343 | 1.207e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.02686 | 0.02686 | 4.491e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.05372 | 0.05372 | -4.618e-09 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 1.207e-23 | -1.207e-23 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | -1.061e-24 | 1.061e-24 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | -1.31e-24 | 1.31e-24 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 1.226e-24 | -1.226e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -5.629e-24 | 5.629e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.326e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.062e-09 | 0.002687 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.03111 | 0.03111 | 2.074e-09 | 0.001555 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | 1.511e-10 | 0.002687 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.02685 | 0.02685 | -4.23e-09 | 0.001342 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0002203 | 0.0002304 | -1.013e-05 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | 2.073e-09 | 0.001555 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.749e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.849e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.823e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.583e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.482e-09 | 0.001342 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.478e-09 | 0.002685 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.365e-08 | 0.00537 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.207e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.979e-09 | 0.002014 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | 4.627e-09 | 0.002687 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.03111 | 0.03111 | 1.779e-09 | 0.001555 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | -5.595e-08 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.02685 | 0.02685 | -1.012e-09 | 0.001342 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.1075 | 0.1075 | 3.519e-08 | 0.005374 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.04449 | 0.04449 | -1.834e-09 | 0.002224 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.382e-09 | 0.001526 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.178e-08 | 0.008054 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.211e-09 | 0.01611 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.459e-09 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.207e-09 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.491e-09 | 0.001343 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.618e-09 | 0.002686 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.326e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.307e-09 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 6.501e-05 | 6.493e-05 | 7.823e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.062e-09 | 0.002687 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.03125 | 0.03125 | 2.372e-09 | 0.001562 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02759 | 0.02759 | -6.01e-09 | 0.00138 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | -7.733e-09 | 0.001555 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.749e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.849e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.823e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.583e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.482e-09 | 0.001342 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.478e-09 | 0.002685 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.365e-08 | 0.00537 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.207e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.979e-09 | 0.002014 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | -2.425e-07 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01343 | 0.01343 | -4.431e-09 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.307e-09 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.05372 | 0.05372 | -4.617e-09 | 0.002686 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.03109 | 0.03109 | -5.419e-07 | 0.001555 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.1342 | 0.1342 | -3.884e-09 | 0.006712 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.03113 | 0.03113 | 1.009e-07 | 0.001556 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.382e-09 | 0.001526 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.178e-08 | 0.008054 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.211e-09 | 0.01611 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.459e-09 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.207e-09 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.491e-09 | 0.001343 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.618e-09 | 0.002686 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.326e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | 4.627e-09 | 0.002687 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 6.501e-05 | 6.493e-05 | 7.823e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | -5.595e-08 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.696e-09 | 0.001598 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.678e-09 | 0.002147 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.171e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.419e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.02685 | 0.02685 | -1.012e-09 | 0.001342 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.1075 | 0.1075 | 3.519e-08 | 0.005374 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.04449 | 0.04449 | -1.834e-09 | 0.002224 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.749e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.849e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.823e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.583e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.482e-09 | 0.001342 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.478e-09 | 0.002685 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.365e-08 | 0.00537 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.207e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.979e-09 | 0.002014 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.307e-09 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.03111 | 0.03111 | 1.779e-09 | 0.001555 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.062e-09 | 0.002687 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.2148 | 0.2148 | 6.695e-09 | 0.01074 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.199e-10 | 0.001598 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.841e-10 | 0.001601 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.542e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.582e-09 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.03125 | 0.03125 | 2.372e-09 | 0.001562 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02759 | 0.02759 | -6.01e-09 | 0.00138 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | -7.733e-09 | 0.001555 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.382e-09 | 0.001526 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.178e-08 | 0.008054 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.211e-09 | 0.01611 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.778e-09 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.459e-09 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.207e-09 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.491e-09 | 0.001343 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.618e-09 | 0.002686 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -7.083e-26 | 7.083e-26 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -1.927e-25 | 1.927e-25 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.326e-26 | 1.326e-26 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 2.659e-26 | -2.659e-26 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 7.161e-27 | -7.161e-27 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.3e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.06e-09 | 0.002687 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.03111 | 0.03111 | 2.07e-09 | 0.001555 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | -2.49e-09 | 0.002687 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.02685 | 0.02685 | -4.23e-09 | 0.001342 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0002203 | 0.0002203 | -1.41e-11 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | 2.07e-09 | 0.001555 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.75e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.6e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.83e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.59e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.48e-09 | 0.001342 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.48e-09 | 0.002685 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.37e-08 | 0.00537 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.2e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.98e-09 | 0.002014 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | 4.63e-09 | 0.002687 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.03111 | 0.03111 | 1.78e-09 | 0.001555 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | 3.26e-09 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.02685 | 0.02685 | -1.01e-09 | 0.001342 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.1075 | 0.1075 | 3.52e-08 | 0.005374 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.04449 | 0.04449 | -1.83e-09 | 0.002224 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.38e-09 | 0.001526 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.18e-08 | 0.008054 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.2e-09 | 0.01611 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.46e-09 | 0.0006714 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.21e-09 | 0.0006716 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.49e-09 | 0.001343 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.62e-09 | 0.002686 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.3e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.31e-09 | 0.0006899 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 6.501e-05 | 6.501e-05 | -4.77e-12 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.06e-09 | 0.002687 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.03125 | 0.03125 | 2.37e-09 | 0.001562 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02759 | 0.02759 | -6.01e-09 | 0.00138 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | -7.73e-09 | 0.001555 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.75e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.6e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.83e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.59e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.48e-09 | 0.001342 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.48e-09 | 0.002685 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.37e-08 | 0.00537 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.2e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.98e-09 | 0.002014 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | -9.1e-10 | 0.0006745 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01343 | 0.01343 | -4.43e-09 | 0.0006714 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.31e-09 | 0.0006899 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.05372 | 0.05372 | -4.62e-09 | 0.002686 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.03109 | 0.03109 | 5.3e-10 | 0.001555 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.1342 | 0.1342 | -3.9e-09 | 0.006712 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.03113 | 0.03113 | 6.01e-09 | 0.001556 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.38e-09 | 0.001526 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.18e-08 | 0.008054 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.2e-09 | 0.01611 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.46e-09 | 0.0006714 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.21e-09 | 0.0006716 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.49e-09 | 0.001343 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.62e-09 | 0.002686 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 3.607e-06 | 3.607e-06 | -2.3e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.05374 | 0.05374 | 4.63e-09 | 0.002687 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 6.501e-05 | 6.501e-05 | -4.77e-12 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.01349 | 0.01349 | 3.26e-09 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.03197 | 0.03197 | 1.7e-09 | 0.001598 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.04295 | 0.04295 | -3.68e-09 | 0.002147 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.0698 | 0.0698 | -6.2e-10 | 0.00349 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 1.815e-06 | 1.815e-06 | 2.42e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.02685 | 0.02685 | -1.01e-09 | 0.001342 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.1075 | 0.1075 | 3.52e-08 | 0.005374 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.04449 | 0.04449 | -1.83e-09 | 0.002224 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 1.815e-06 | 1.815e-06 | -2.75e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 7.213e-06 | 7.213e-06 | -5.6e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.443e-05 | 1.443e-05 | 4.83e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 2.886e-05 | 2.886e-05 | 2.59e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 0.02685 | -4.48e-09 | 0.001342 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.0537 | 0.0537 | -3.48e-09 | 0.002685 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 0.1074 | -4.37e-08 | 0.00537 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 1.91e-06 | 1.91e-06 | 3.2e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 0.04027 | -4.98e-09 | 0.002014 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.0138 | 0.0138 | -4.31e-09 | 0.0006899 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.03111 | 0.03111 | 1.78e-09 | 0.001555 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.05374 | 0.05374 | -1.06e-09 | 0.002687 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.2148 | 0.2148 | 6.7e-09 | 0.01074 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.03197 | 0.03197 | 5.2e-10 | 0.001598 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.03201 | 0.03201 | -9.8e-10 | 0.001601 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.03211 | 0.03211 | -4.54e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.01342 | 0.01342 | 3.58e-09 | 0.0006712 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.03125 | 0.03125 | 2.37e-09 | 0.001562 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02759 | 0.02759 | -6.01e-09 | 0.00138 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.03111 | 0.03111 | -7.73e-09 | 0.001555 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 0.03053 | 1.38e-09 | 0.001526 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 0.08054 | -4.58e-09 | 0.004027 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 0.1611 | -6.18e-08 | 0.008054 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 0.3222 | 5.2e-09 | 0.01611 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 0.01588 | 2.78e-09 | 0.0007938 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 0.01343 | -2.46e-09 | 0.0006714 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 0.01343 | 1.21e-09 | 0.0006716 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 0.02686 | 4.49e-09 | 0.001343 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 0.05372 | -4.62e-09 | 0.002686 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.935e+06 | 9.935e+06 | -0.573 | 4.968e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_8 (A=0 SLEEP=1) total against the reference: STA 0.1075 pW, SPICE 0.1075 pW, error -2.456e-05 pW against 1 pW.
- Unmodified library: v1 isobufsrc_8 (A=0 SLEEP=1) unmodified against the reference: STA 0.1075 pW, SPICE 0.1075 pW, error -2.456e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_8 (A=0 SLEEP=0) VPWR against the reference: STA 0.0002203 pW, SPICE 0.0002304 pW, error -1.013e-05 pW against 0.001 pW.
- View against the states' booking: v0 clkbufkapwr_8 (A=0) KAPWR against the states' booking: STA 0.1074 pW, SPICE 0.1074 pW, error -4.37e-08 pW against 0.00537 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 1.91e-06 pW
- lpflow_clkbufkapwr_1 A=0: 0.01588 pW
- lpflow_clkbufkapwr_1 A=1: 0.01588 pW
- lpflow_clkbufkapwr_16 A=0: 0.2148 pW
- lpflow_clkbufkapwr_16 A=1: 0.05372 pW
- lpflow_clkbufkapwr_2 A=0: 0.02685 pW
- lpflow_clkbufkapwr_2 A=1: 0.01343 pW
- lpflow_clkbufkapwr_4 A=0: 0.0537 pW
- lpflow_clkbufkapwr_4 A=1: 0.01343 pW
- lpflow_clkbufkapwr_8 A=0: 0.1074 pW
- lpflow_clkbufkapwr_8 A=1: 0.02686 pW
- lpflow_clkinvkapwr_1 A=0: 1.815e-06 pW
- lpflow_clkinvkapwr_1 A=1: 0.03053 pW
- lpflow_clkinvkapwr_16 A=0: 2.886e-05 pW
- lpflow_clkinvkapwr_16 A=1: 0.3222 pW
- lpflow_clkinvkapwr_2 A=0: 3.607e-06 pW
- lpflow_clkinvkapwr_2 A=1: 0.04027 pW
- lpflow_clkinvkapwr_4 A=0: 7.213e-06 pW
- lpflow_clkinvkapwr_4 A=1: 0.08054 pW
- lpflow_clkinvkapwr_8 A=0: 1.443e-05 pW
- lpflow_clkinvkapwr_8 A=1: 0.1611 pW
- lpflow_decapkapwr_12 always: -5.629e-24 pW
- lpflow_decapkapwr_3 always: 1.207e-23 pW
- lpflow_decapkapwr_4 always: -1.061e-24 pW
- lpflow_decapkapwr_6 always: -1.31e-24 pW
- lpflow_decapkapwr_8 always: 1.226e-24 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.03111 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=1: 0.04449 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.03111 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.03113 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.01343 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 6.506e-05 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.03111 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.03111 pW
- lpflow_isobufsrc_2 A=0 SLEEP=0: 0.02685 pW
- lpflow_isobufsrc_2 A=0 SLEEP=1: 0.02685 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.03125 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.03109 pW
- lpflow_isobufsrc_4 A=0 SLEEP=0: 0.05374 pW
- lpflow_isobufsrc_4 A=0 SLEEP=1: 0.05374 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.0138 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.01349 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.0002276 pW
- lpflow_isobufsrc_8 A=0 SLEEP=1: 0.1075 pW
- lpflow_isobufsrc_8 A=1 SLEEP=0: 0.02759 pW
- lpflow_isobufsrc_8 A=1 SLEEP=1: 0.1342 pW
- lpflow_isobufsrckapwr_16 A=0 SLEEP=0: 0.2685 pW
- lpflow_isobufsrckapwr_16 A=0 SLEEP=1: 0.2685 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=0: 0.06752 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=1: 0.2283 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.03197 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=1: 0.04539 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=0: 0.04295 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=1: 0.04544 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=0: 0.0698 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=1: 0.04553 pW
- lpflow_lsbuf_lh_isowell_4 A=0: 0.0698 pW
- lpflow_lsbuf_lh_isowell_4 A=1: 0.04553 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.03197 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=1: 0.04539 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=0: 0.04295 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=1: 0.04544 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=0: 0.0698 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=1: 0.04553 pW
