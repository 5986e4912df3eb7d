# Proof at ss_n40C_1v35

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v35/char.lib |
| VPWR | build/proof/ss_n40C_1v35/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v35/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v35/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v35/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 and A=1 SLEEP_B=0 fail their screen: op and op_gmin read 2.36e-18 A on VPWR against 1.37e-18 A in settle_high, and the four observations of the second spread from 2.67e-18 to 3.74e-18 A |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.11e-18 to 5.18e-18 A on VPWR, and of the second only the two settles converge |
| lpflow_inputisolatch_1 | the proof's reference does not converge: the release of D=0 SLEEP_B=0 Q=1 with node 0 at the supply fails gmin and source stepping, in the cell's session and alone |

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
The largest difference between the device bulk currents and I(VPB) was 9.7e-21 A (I(VPB) 2.462e-16 A), and between the supply side and the ground side -4.64e-05 pW (ground side 0.0008626 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.1284 | 0.1284 | -3.516e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.07431 | 0.07431 | 2.889e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 0.6419 | 0.6419 | -2.407e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.03209 | 0.03209 | 2.362e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.06419 | 0.06419 | 3.286e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0004341 | 0.0004285 | 5.617e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0008357 | 0.0008626 | -2.686e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.07431 | 0.07431 | -7.432e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.1284 | 0.1284 | 1.564e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.07431 | 0.07431 | -1.634e-09 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.5457 | 0.5457 | -3.683e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.03209 | 0.03209 | 2.089e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.06419 | 0.06419 | 6.35e-08 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.2568 | 0.2569 | -9.891e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 0.5137 | 0.5137 | 7.311e-08 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1064 | 0.1064 | -7.72e-09 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.03253 | 0.03253 | -6.231e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.0001022 | 0.0001022 | -1.738e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.6419 | 0.6419 | 5.085e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.07437 | 0.07437 | 3.713e-09 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.07448 | 0.07448 | -7.218e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.06505 | 0.06505 | -4.854e-09 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.1301 | 0.1301 | 1.729e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.07431 | 0.07431 | -2.909e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.03225 | 0.03226 | -3.852e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.0321 | 0.0321 | 3.247e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.1609 | 0.1609 | 1.744e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.0743 | 0.0743 | -6.041e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.07434 | 0.07434 | -8.674e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.3209 | 0.3209 | 2.198e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 0.6418 | 0.6418 | -1.104e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.07436 | 0.07436 | 1.01e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.1284 | 0.1284 | 1.564e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.0001022 | 0.0001022 | -1.738e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.5457 | 0.5457 | -3.683e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -6.851e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.281e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 3.073e-08 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.03209 | 0.03209 | 2.089e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.06419 | 0.06419 | 6.35e-08 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.2568 | 0.2569 | -9.891e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 0.5137 | 0.5137 | 7.311e-08 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1064 | 0.1064 | -7.72e-09 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.03253 | 0.03253 | -6.231e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.07431 | 0.07431 | -1.634e-09 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.6419 | 0.6419 | 5.085e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.07437 | 0.07437 | 3.713e-09 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.07448 | 0.07448 | -7.218e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.06505 | 0.06505 | -4.854e-09 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 0.1301 | 0.1301 | 1.729e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.07431 | 0.07431 | -2.909e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.1284 | 0.1284 | -3.516e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.07431 | 0.07431 | 2.889e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 0.6419 | 0.6419 | -2.421e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.03209 | 0.03209 | 2.362e-09 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.06419 | 0.06419 | 3.286e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0004341 | 0.0004285 | 5.617e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0008357 | 0.0008626 | -2.686e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.07431 | 0.07431 | -7.432e-09 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.1284 | 0.1284 | 1.564e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.07431 | 0.07431 | -1.634e-09 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.5457 | 0.5457 | -3.515e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.03209 | 0.03209 | 2.089e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.06419 | 0.06419 | 6.35e-08 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.2568 | 0.2569 | -9.891e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 0.5137 | 0.5137 | 7.311e-08 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1064 | 0.1064 | -7.72e-09 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.03253 | 0.03253 | -6.231e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.0001022 | 0.0001022 | -1.738e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.6419 | 0.6419 | -2.191e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.07437 | 0.07437 | 3.713e-09 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.07448 | 0.07448 | -7.218e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.06505 | 0.06505 | -4.854e-09 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.1301 | 0.1301 | 1.729e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.07431 | 0.07431 | -2.909e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.03225 | 0.03226 | -3.852e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.0321 | 0.0321 | 3.247e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.1609 | 0.1609 | 1.134e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.0743 | 0.0743 | -6.041e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.07434 | 0.07434 | -8.674e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.3209 | 0.3209 | 2.198e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 0.6418 | 0.6418 | -1.104e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.07436 | 0.07436 | 1.01e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.024e-06 | 4.024e-06 | -3.827e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.1284 | 0.1284 | 1.564e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.0001022 | 0.0001022 | -1.738e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.5457 | 0.5457 | -3.515e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07614 | -5.432e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 | 2.413e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 | 2.605e-08 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.03209 | 0.03209 | 2.089e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.06419 | 0.06419 | 6.35e-08 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.2568 | 0.2569 | -9.891e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 0.5137 | 0.5137 | 7.311e-08 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1064 | 0.1064 | -7.72e-09 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.024e-06 | 2.024e-06 | -3.706e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 8.048e-06 | 8.048e-06 | -6.318e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.61e-05 | 1.61e-05 | 1.554e-12 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.22e-05 | 3.22e-05 | -7.063e-13 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.03794 | 0.03794 | -7.099e-10 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.06419 | 0.06419 | 3.04e-09 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.1284 | 0.1284 | -2.792e-09 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.2567 | 0.2567 | 1.963e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.5135 | 0.5135 | 4.025e-08 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.114e-06 | 2.114e-06 | -3.839e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.09628 | 0.09628 | -8.266e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.03253 | 0.03253 | -6.231e-09 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.07431 | 0.07431 | -1.634e-09 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 0.6419 | 0.6419 | -2.191e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.1082 | -1.122e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.1083 | -4.349e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.1084 | -9.166e-09 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.07437 | 0.07437 | 3.713e-09 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.07448 | 0.07448 | -7.218e-09 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.06505 | 0.06505 | -4.854e-09 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 0.1301 | 0.1301 | 1.729e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.07431 | 0.07431 | -2.909e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.07298 | 0.07298 | -7.158e-09 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.1926 | 0.1926 | 1.792e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.3851 | 0.3851 | -4.449e-08 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 0.7702 | 0.7702 | 1.239e-08 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.03794 | 0.03794 | -7.101e-10 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.0321 | 0.0321 | 5.336e-09 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.0321 | 0.0321 | -9.591e-10 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.0642 | 0.0642 | 5.135e-09 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.1284 | 0.1284 | 2.367e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.872e-21 | -2.872e-21 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 9.453e-23 | -9.453e-23 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.47e-24 | -3.47e-24 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 5.251e-24 | -5.251e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.291e-24 | -3.291e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.658e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.516e-08 | 0.006421 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.07431 | 0.07431 | -1.366e-09 | 0.003716 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | 4.629e-08 | 0.006421 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.03209 | 0.03209 | 2.362e-09 | 0.001605 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.06419 | 0.06419 | 3.286e-09 | 0.003209 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0004341 | 0.000441 | -6.933e-06 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0008357 | 0.0008162 | 1.956e-05 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.432e-09 | 0.003716 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.706e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.529e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.549e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.063e-13 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.792e-09 | 0.006419 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.963e-08 | 0.01284 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.722e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.266e-09 | 0.004814 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | -4.377e-08 | 0.006421 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.07431 | 0.07431 | -1.634e-09 | 0.003716 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.03226 | 0.03226 | 1.822e-07 | 0.001613 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.03209 | 0.03209 | 2.273e-09 | 0.001605 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.06419 | 0.06419 | 1.654e-10 | 0.003209 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.2568 | 0.2568 | -1.568e-08 | 0.01284 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.5137 | 0.5137 | 4.97e-08 | 0.02568 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1064 | 0.1064 | -7.72e-09 | 0.005318 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.158e-09 | 0.003649 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.792e-08 | 0.009628 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.449e-08 | 0.01926 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.239e-08 | 0.03851 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.336e-09 | 0.001605 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.593e-10 | 0.001605 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.135e-09 | 0.00321 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.367e-08 | 0.00642 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.658e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.231e-09 | 0.001626 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0001022 | 0.0001022 | 2.302e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.516e-08 | 0.006421 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.07437 | 0.07437 | 3.713e-09 | 0.003718 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.07448 | 0.07448 | -7.218e-09 | 0.003724 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.06505 | 0.06505 | -4.854e-09 | 0.003253 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.1301 | 0.1301 | 1.729e-08 | 0.006505 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.164e-09 | 0.003716 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.706e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.529e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.549e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.063e-13 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.792e-09 | 0.006419 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.963e-08 | 0.01284 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.722e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.266e-09 | 0.004814 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.03225 | 0.03225 | -1.311e-07 | 0.001613 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.0321 | 0.0321 | 3.247e-09 | 0.001605 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.231e-09 | 0.001626 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.1284 | 0.1284 | 2.367e-08 | 0.00642 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.0743 | 0.0743 | -6.939e-08 | 0.003715 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.07434 | 0.07434 | 7.224e-08 | 0.003717 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.3209 | 0.3209 | 2.198e-08 | 0.01605 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 0.6418 | 0.6418 | -1.104e-08 | 0.03209 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.07436 | 0.07436 | 2.334e-08 | 0.003718 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.158e-09 | 0.003649 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.792e-08 | 0.009628 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.449e-08 | 0.01926 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.239e-08 | 0.03851 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.336e-09 | 0.001605 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.593e-10 | 0.001605 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.135e-09 | 0.00321 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.367e-08 | 0.00642 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.658e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | -4.377e-08 | 0.006421 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0001022 | 0.0001022 | 2.302e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.03226 | 0.03226 | 1.822e-07 | 0.001613 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.851e-09 | 0.003807 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.281e-08 | 0.005119 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.073e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.202e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.03209 | 0.03209 | 2.273e-09 | 0.001605 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.06419 | 0.06419 | 1.654e-10 | 0.003209 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.2568 | 0.2568 | -1.568e-08 | 0.01284 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.5137 | 0.5137 | 4.97e-08 | 0.02568 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1064 | 0.1064 | -7.72e-09 | 0.005318 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.706e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.529e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.549e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.063e-13 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.792e-09 | 0.006419 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.963e-08 | 0.01284 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.722e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.266e-09 | 0.004814 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.231e-09 | 0.001626 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.07431 | 0.07431 | -1.634e-09 | 0.003716 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.516e-08 | 0.006421 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.5135 | 0.5135 | 4.025e-08 | 0.02567 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.092e-09 | 0.003807 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.214e-09 | 0.003809 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.035e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.132e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.07437 | 0.07437 | 3.713e-09 | 0.003718 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.07448 | 0.07448 | -7.218e-09 | 0.003724 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.06505 | 0.06505 | -4.854e-09 | 0.003253 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.1301 | 0.1301 | 1.729e-08 | 0.006505 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.164e-09 | 0.003716 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.158e-09 | 0.003649 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.792e-08 | 0.009628 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.449e-08 | 0.01926 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.239e-08 | 0.03851 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.099e-10 | 0.001897 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.336e-09 | 0.001605 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.593e-10 | 0.001605 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.135e-09 | 0.00321 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.367e-08 | 0.00642 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 4.63e-26 | -4.63e-26 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 5.099e-26 | -5.099e-26 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.644e-25 | 1.644e-25 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.874e-26 | 1.874e-26 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 1.418e-26 | -1.418e-26 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.944 | 7.136e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.7e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.52e-08 | 0.006421 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.07431 | 0.07431 | -1.37e-09 | 0.003716 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | 4.34e-08 | 0.006421 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.03209 | 0.03209 | 2.36e-09 | 0.001605 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.06419 | 0.06419 | 3.29e-09 | 0.003209 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0004341 | 0.0004341 | -3.04e-11 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0008357 | 0.0008357 | -2.61e-11 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.43e-09 | 0.003716 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.71e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.3e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.55e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.1e-13 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.8e-09 | 0.006419 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.96e-08 | 0.01284 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.84e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.27e-09 | 0.004814 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | -4.38e-08 | 0.006421 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.07431 | 0.07431 | -1.63e-09 | 0.003716 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.03226 | 0.03226 | -3.47e-09 | 0.001613 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.03209 | 0.03209 | 2.28e-09 | 0.001605 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.06419 | 0.06419 | 1.7e-10 | 0.003209 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.2568 | 0.2568 | -1.57e-08 | 0.01284 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.5137 | 0.5137 | 4.97e-08 | 0.02568 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1064 | 0.1064 | -7.7e-09 | 0.005318 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.16e-09 | 0.003649 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.79e-08 | 0.009628 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.45e-08 | 0.01926 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.24e-08 | 0.03851 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.34e-09 | 0.001605 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.6e-10 | 0.001605 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.14e-09 | 0.00321 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.37e-08 | 0.00642 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.94 | 7.136e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.7e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.23e-09 | 0.001626 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0001022 | 0.0001022 | -4.76e-11 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.52e-08 | 0.006421 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.5135 | 0.5135 | 4.02e-08 | 0.02567 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.07437 | 0.07437 | 3.71e-09 | 0.003718 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.07448 | 0.07448 | -7.22e-09 | 0.003724 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.06505 | 0.06505 | -4.85e-09 | 0.003253 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.1301 | 0.1301 | 1.73e-08 | 0.006505 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.16e-09 | 0.003716 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.71e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.3e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.55e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.1e-13 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.8e-09 | 0.006419 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.96e-08 | 0.01284 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.84e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.27e-09 | 0.004814 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.03225 | 0.03225 | 3.2e-10 | 0.001613 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.0321 | 0.0321 | 3.25e-09 | 0.001605 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.23e-09 | 0.001626 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.1284 | 0.1284 | 2.37e-08 | 0.00642 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.0743 | 0.0743 | 1.03e-09 | 0.003715 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.07434 | 0.07434 | 2.16e-09 | 0.003717 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.3209 | 0.3209 | 2.2e-08 | 0.01605 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 0.6418 | 0.6418 | -1.1e-08 | 0.03209 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.07436 | 0.07436 | -9.6e-10 | 0.003718 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.16e-09 | 0.003649 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.79e-08 | 0.009628 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.45e-08 | 0.01926 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.24e-08 | 0.03851 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.34e-09 | 0.001605 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.6e-10 | 0.001605 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.14e-09 | 0.00321 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.37e-08 | 0.00642 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.94 | 7.136e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.024e-06 | 4.024e-06 | -3.7e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.1284 | 0.1284 | -4.38e-08 | 0.006421 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0001022 | 0.0001022 | -4.76e-11 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.03226 | 0.03226 | -3.47e-09 | 0.001613 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.07613 | 0.07613 | -6.85e-09 | 0.003807 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1024 | 0.1024 | 2.28e-08 | 0.005119 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.1666 | 0.1666 | 3.07e-08 | 0.008329 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.025e-06 | 2.025e-06 | 1.2e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.03209 | 0.03209 | 2.28e-09 | 0.001605 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.06419 | 0.06419 | 1.7e-10 | 0.003209 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.2568 | 0.2568 | -1.57e-08 | 0.01284 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.5137 | 0.5137 | 4.97e-08 | 0.02568 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1064 | 0.1064 | -7.7e-09 | 0.005318 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.024e-06 | 2.024e-06 | -3.71e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 8.048e-06 | 8.048e-06 | -6.3e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.61e-05 | 1.61e-05 | 1.55e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.22e-05 | 3.22e-05 | -7.1e-13 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 0.06419 | 3.04e-09 | 0.003209 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 0.1284 | -2.8e-09 | 0.006419 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 0.2567 | 1.96e-08 | 0.01284 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 0.5135 | 4.03e-08 | 0.02567 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.114e-06 | 2.114e-06 | -3.84e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 0.09628 | -8.27e-09 | 0.004814 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.03253 | 0.03253 | -6.23e-09 | 0.001626 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.07431 | 0.07431 | -1.63e-09 | 0.003716 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.1284 | 0.1284 | -3.52e-08 | 0.006421 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.5135 | 0.5135 | 4.02e-08 | 0.02567 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.07613 | 0.07613 | -8.09e-09 | 0.003807 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.07619 | 0.07619 | -1.21e-09 | 0.003809 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.0763 | 0.0763 | -6.03e-09 | 0.003815 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.03209 | 0.03209 | -3.13e-09 | 0.001605 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.07437 | 0.07437 | 3.71e-09 | 0.003718 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.07448 | 0.07448 | -7.22e-09 | 0.003724 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.06505 | 0.06505 | -4.85e-09 | 0.003253 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.1301 | 0.1301 | 1.73e-08 | 0.006505 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.07431 | 0.07431 | -7.16e-09 | 0.003716 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 0.07298 | -7.16e-09 | 0.003649 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 0.1926 | 1.79e-08 | 0.009628 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 0.3851 | -4.45e-08 | 0.01926 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 0.7702 | 1.24e-08 | 0.03851 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 0.03794 | -7.1e-10 | 0.001897 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.0321 | 0.0321 | 5.34e-09 | 0.001605 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.0321 | 0.0321 | -9.6e-10 | 0.001605 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.0642 | 0.0642 | 5.14e-09 | 0.00321 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 0.1284 | 2.37e-08 | 0.00642 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 0 | 0 | 0.001 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.427e+07 | 1.427e+07 | 3.94 | 7.136e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.0008357 pW, SPICE 0.0008626 pW, error -2.686e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.0008357 pW, SPICE 0.0008626 pW, error -2.686e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.0008357 pW, SPICE 0.0008162 pW, error 1.956e-05 pW against 0.001 pW.
- View against the states' booking: v1 isobufsrc_4 (A=0 SLEEP=1) VPWR against the states' booking: STA 0.1284 pW, SPICE 0.1284 pW, error -4.38e-08 pW against 0.006421 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 2.114e-06 pW
- lpflow_clkbufkapwr_1 A=0: 0.03794 pW
- lpflow_clkbufkapwr_1 A=1: 0.03794 pW
- lpflow_clkbufkapwr_16 A=0: 0.5135 pW
- lpflow_clkbufkapwr_16 A=1: 0.1284 pW
- lpflow_clkbufkapwr_2 A=0: 0.06419 pW
- lpflow_clkbufkapwr_2 A=1: 0.0321 pW
- lpflow_clkbufkapwr_4 A=0: 0.1284 pW
- lpflow_clkbufkapwr_4 A=1: 0.0321 pW
- lpflow_clkbufkapwr_8 A=0: 0.2567 pW
- lpflow_clkbufkapwr_8 A=1: 0.0642 pW
- lpflow_clkinvkapwr_1 A=0: 2.024e-06 pW
- lpflow_clkinvkapwr_1 A=1: 0.07298 pW
- lpflow_clkinvkapwr_16 A=0: 3.22e-05 pW
- lpflow_clkinvkapwr_16 A=1: 0.7702 pW
- lpflow_clkinvkapwr_2 A=0: 4.024e-06 pW
- lpflow_clkinvkapwr_2 A=1: 0.09628 pW
- lpflow_clkinvkapwr_4 A=0: 8.048e-06 pW
- lpflow_clkinvkapwr_4 A=1: 0.1926 pW
- lpflow_clkinvkapwr_8 A=0: 1.61e-05 pW
- lpflow_clkinvkapwr_8 A=1: 0.3851 pW
- lpflow_decapkapwr_12 always: 3.291e-24 pW
- lpflow_decapkapwr_3 always: 2.872e-21 pW
- lpflow_decapkapwr_4 always: 9.453e-23 pW
- lpflow_decapkapwr_6 always: 3.47e-24 pW
- lpflow_decapkapwr_8 always: 5.251e-24 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.07431 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=1: 0.1064 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.07431 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.07436 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.0321 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.0001022 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.07431 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.07431 pW
- lpflow_isobufsrc_1 A=0 SLEEP=0: 0.03209 pW
- lpflow_isobufsrc_1 A=0 SLEEP=1: 0.03209 pW
- lpflow_isobufsrc_1 A=1 SLEEP=0: 0.07437 pW
- lpflow_isobufsrc_1 A=1 SLEEP=1: 0.0743 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.0008626 pW
- lpflow_isobufsrc_16 A=0 SLEEP=1: 0.5137 pW
- lpflow_isobufsrc_16 A=1 SLEEP=0: 0.1301 pW
- lpflow_isobufsrc_16 A=1 SLEEP=1: 0.6418 pW
- lpflow_isobufsrc_2 A=0 SLEEP=0: 0.06419 pW
- lpflow_isobufsrc_2 A=0 SLEEP=1: 0.06419 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.07448 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.07434 pW
- lpflow_isobufsrc_4 A=0 SLEEP=0: 0.1284 pW
- lpflow_isobufsrc_4 A=0 SLEEP=1: 0.1284 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.03253 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.03226 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.0004285 pW
- lpflow_isobufsrc_8 A=0 SLEEP=1: 0.2569 pW
- lpflow_isobufsrc_8 A=1 SLEEP=0: 0.06505 pW
- lpflow_isobufsrc_8 A=1 SLEEP=1: 0.3209 pW
- lpflow_isobufsrckapwr_16 A=0 SLEEP=0: 0.6419 pW
- lpflow_isobufsrckapwr_16 A=0 SLEEP=1: 0.6419 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=0: 0.1609 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=1: 0.5457 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.07614 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=1: 0.1082 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=0: 0.1024 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=1: 0.1083 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=0: 0.1666 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=1: 0.1084 pW
- lpflow_lsbuf_lh_isowell_4 A=0: 0.1666 pW
- lpflow_lsbuf_lh_isowell_4 A=1: 0.1084 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.07614 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=1: 0.1082 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=0: 0.1024 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=1: 0.1083 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=0: 0.1666 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=1: 0.1084 pW
