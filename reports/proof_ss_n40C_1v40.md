# Proof at ss_n40C_1v40

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v40/char.lib |
| VPWR | build/proof/ss_n40C_1v40/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v40/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v40/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v40/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 and D=0 SLEEP_B=1 Q=0 fail their screen: op, settle_low and settle_high of the hold state with Q=1 lose Q (0.619 V), and the observations of the other two spread by 17% and 12% on VPWR |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 fails its screen: no observation converges |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 and A=1 SLEEP_B=0 fail their screen: of the first only the two settles converge, and the four observations of the second spread from 2.70e-18 to 3.77e-18 A on VPWR |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.40e-18 to 5.53e-18 A on VPWR, and of the second only settle_low converges |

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

69 of the 69 states walked converged and held every output at its level, in one session for each of the 30 cells.
The largest difference between the device bulk currents and I(VPB) was 3.72e-20 A (I(VPB) 4.469e-16 A), and between the supply side and the ground side -3.55e-05 pW (ground side 0.456 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.228 | 0.228 | 1.903e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 | -7.374e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.14 | 1.14 | -2.613e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -8.879e-10 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 | -1.397e-10 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.114 | 0.114 | 3.544e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0007537 | 0.0007608 | -7.151e-06 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.1319 | 0.1319 | 5.907e-10 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.228 | 0.228 | -6.156e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.1319 | 0.1319 | -1.21e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.9691 | 0.9691 | 3.614e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.05699 | 0.05699 | 2.36e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.114 | 0.114 | 8.19e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.456 | 0.456 | -3.553e-05 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1889 | 0.1889 | -4.714e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.05747 | 0.05747 | 1.338e-10 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.000156 | 0.000156 | 3.396e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.14 | 1.14 | -3.267e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -8.879e-10 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.132 | 0.132 | 1.582e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.1321 | 0.1321 | 2.314e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.1149 | 0.1149 | 2.256e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1319 | 0.1319 | 5.315e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.0573 | 0.0573 | -1.213e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 | -2.99e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.2854 | 0.2854 | 3.587e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 | -2.297e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.132 | 0.132 | -1.13e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.5699 | 0.5699 | -4.382e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.132 | 0.132 | 6.652e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.228 | 0.228 | -6.156e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.000156 | 0.000156 | 3.396e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.9691 | 0.9691 | 3.614e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.161e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.637e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -8.875e-10 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -8.879e-10 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.05699 | 0.05699 | 2.36e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.114 | 0.114 | 8.19e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.456 | 0.456 | -3.553e-05 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1889 | 0.1889 | -4.714e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.05747 | 0.05747 | 1.338e-10 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.1319 | 0.1319 | -1.21e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.14 | 1.14 | -3.267e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 7.033e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.36e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.88e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.132 | 0.132 | 1.582e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.1321 | 0.1321 | 2.314e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.1149 | 0.1149 | 2.256e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1319 | 0.1319 | 5.315e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 0.228 | 0.228 | 1.903e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 | -7.374e-09 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.14 | 1.14 | -2.59e-06 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 | -1.397e-10 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 0.114 | 0.114 | 3.544e-08 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0007537 | 0.0007608 | -7.151e-06 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.1319 | 0.1319 | 5.907e-10 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 0.228 | 0.228 | -6.156e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.1319 | 0.1319 | -1.21e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.9691 | 0.9691 | 3.618e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.05699 | 0.05699 | 2.36e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 0.114 | 0.114 | 8.19e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.456 | 0.456 | -3.553e-05 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1889 | 0.1889 | -4.714e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v2 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.05747 | 0.05747 | 1.338e-10 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.000156 | 0.000156 | 3.396e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.14 | 1.14 | -9.668e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.132 | 0.132 | 1.582e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.1321 | 0.1321 | 2.314e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.1149 | 0.1149 | 2.256e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1319 | 0.1319 | 5.315e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.0573 | 0.0573 | -1.213e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 | -2.99e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.2854 | 0.2854 | 3.497e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 | -2.297e-08 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.132 | 0.132 | -1.13e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.5699 | 0.5699 | -4.382e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.132 | 0.132 | 6.652e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v4 | clkinvkapwr_2 | A=0 | 4.338e-06 | 4.338e-06 | -3.854e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 0.228 | 0.228 | -6.156e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.000156 | 0.000156 | 3.396e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.9691 | 0.9691 | 3.618e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.135 | 0.135 | 9.283e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 | -8.514e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 | -1.477e-08 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.05699 | 0.05699 | 2.36e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 0.114 | 0.114 | 8.19e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 0.456 | 0.456 | -3.553e-05 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1889 | 0.1889 | -4.714e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 2.182e-06 | 2.182e-06 | -1.092e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 8.675e-06 | 8.675e-06 | 6.626e-14 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 1.735e-05 | 1.735e-05 | 1.525e-13 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 3.471e-05 | 3.471e-05 | -4.302e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.06737 | 0.06737 | 4.535e-10 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 0.114 | 0.114 | 3.522e-08 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 0.2279 | 0.2279 | -5.325e-08 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 0.4559 | 0.4559 | 2.865e-08 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 0.9118 | 0.9118 | -5.17e-08 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 2.266e-06 | 2.266e-06 | -1.807e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 0.171 | 0.171 | 7.079e-09 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.05747 | 0.05747 | 1.338e-10 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.1319 | 0.1319 | -1.21e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.14 | 1.14 | -9.668e-09 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.192 | 0.192 | 6.733e-09 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1921 | 4.33e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1922 | -5.81e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.132 | 0.132 | 1.582e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.1321 | 0.1321 | 2.314e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 0.1149 | 0.1149 | 2.256e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1319 | 0.1319 | 5.315e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.1296 | 0.1296 | 1.916e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 0.3419 | 0.3419 | -5.932e-08 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 0.6838 | 0.6838 | -7.915e-09 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 1.368 | 1.368 | 3.003e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.06737 | 0.06737 | 4.534e-10 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.05699 | 0.05699 | -8.024e-10 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.05699 | 0.05699 | -8.978e-09 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 0.114 | 0.114 | -3.663e-08 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 0.228 | 0.228 | 3.573e-08 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 3.758e-20 | -3.758e-20 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 9.211e-22 | -9.211e-22 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 1.519e-23 | -1.519e-23 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -2.033e-24 | 2.033e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 3.811e-25 | -3.811e-25 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.857e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.903e-08 | 0.0114 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1319 | 0.1319 | -1.193e-08 | 0.006596 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 4.521e-09 | 0.0114 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.05699 | 0.05699 | -1.397e-10 | 0.002849 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.114 | 0.114 | 3.544e-08 | 0.005699 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0007537 | 0.0007466 | 7.073e-06 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 5.907e-10 | 0.006596 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.092e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.207e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.442e-13 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.318e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.535e-10 | 0.003368 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.522e-08 | 0.005699 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.325e-08 | 0.0114 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.865e-08 | 0.02279 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.14e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.079e-09 | 0.008548 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 9.807e-09 | 0.0114 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1319 | 0.1319 | -1.21e-08 | 0.006596 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -6.537e-07 | 0.002865 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.05699 | 0.05699 | -2.382e-10 | 0.002849 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.114 | 0.114 | 3.927e-08 | 0.005699 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.456 | 0.456 | 7.567e-09 | 0.0228 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1889 | 0.1889 | -4.714e-08 | 0.009443 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.916e-08 | 0.00648 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.932e-08 | 0.0171 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.916e-09 | 0.03419 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3.003e-07 | 0.06838 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.534e-10 | 0.003368 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.024e-10 | 0.00285 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.978e-09 | 0.00285 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.663e-08 | 0.005699 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.573e-08 | 0.0114 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.857e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.338e-10 | 0.002873 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.000156 | 0.0001561 | -8.078e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.903e-08 | 0.0114 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.132 | 0.132 | 1.582e-08 | 0.006599 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.1321 | 0.1321 | 2.314e-08 | 0.006605 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1149 | 0.1149 | 2.256e-08 | 0.005747 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 7.546e-10 | 0.006596 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.092e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.207e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.442e-13 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.318e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.535e-10 | 0.003368 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.522e-08 | 0.005699 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.325e-08 | 0.0114 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.865e-08 | 0.02279 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.14e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.079e-09 | 0.008548 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -1.068e-06 | 0.002865 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.05699 | 0.05699 | -2.99e-09 | 0.00285 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.338e-10 | 0.002873 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.228 | 0.228 | 3.574e-08 | 0.0114 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.1319 | 0.1319 | -9.11e-08 | 0.006597 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.132 | 0.132 | -5.566e-07 | 0.006601 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.5699 | 0.5699 | -4.382e-08 | 0.02849 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.132 | 0.132 | -1.095e-08 | 0.006601 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.916e-08 | 0.00648 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.932e-08 | 0.0171 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.916e-09 | 0.03419 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3.003e-07 | 0.06838 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.534e-10 | 0.003368 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.024e-10 | 0.00285 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.978e-09 | 0.00285 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.663e-08 | 0.005699 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.573e-08 | 0.0114 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.857e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 9.807e-09 | 0.0114 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.000156 | 0.0001561 | -8.078e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -6.537e-07 | 0.002865 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.16e-09 | 0.006751 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.16e-09 | 0.009081 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.411e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.12e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.05699 | 0.05699 | -2.382e-10 | 0.002849 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.114 | 0.114 | 3.927e-08 | 0.005699 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.456 | 0.456 | 7.567e-09 | 0.0228 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1889 | 0.1889 | -4.714e-08 | 0.009443 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.092e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.207e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.442e-13 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.318e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.535e-10 | 0.003368 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.522e-08 | 0.005699 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.325e-08 | 0.0114 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.865e-08 | 0.02279 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.14e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.079e-09 | 0.008548 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.338e-10 | 0.002873 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1319 | 0.1319 | -1.21e-08 | 0.006596 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.903e-08 | 0.0114 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.874e-09 | 0.006751 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.444e-08 | 0.006754 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.796e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.407e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.132 | 0.132 | 1.582e-08 | 0.006599 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.1321 | 0.1321 | 2.314e-08 | 0.006605 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1149 | 0.1149 | 2.256e-08 | 0.005747 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 7.546e-10 | 0.006596 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.916e-08 | 0.00648 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.932e-08 | 0.0171 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.916e-09 | 0.03419 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3.003e-07 | 0.06838 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.534e-10 | 0.003368 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.024e-10 | 0.00285 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.978e-09 | 0.00285 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.663e-08 | 0.005699 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.573e-08 | 0.0114 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 2.769e-25 | -2.769e-25 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 4.738e-26 | -4.738e-26 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -8.845e-26 | 8.845e-26 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.665e-27 | 1.665e-27 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -6.846e-26 | 6.846e-26 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.766 | 8.974e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.82e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.9e-08 | 0.0114 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1319 | 0.1319 | -1.19e-08 | 0.006596 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 1.4e-09 | 0.0114 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.05699 | 0.05699 | -1.4e-10 | 0.002849 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 0.114 | 0.114 | 3.54e-08 | 0.005699 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0007537 | 0.0007537 | 5.6e-12 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 6e-10 | 0.006596 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.09e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.6e-14 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.5e-13 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.3e-12 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.52e-08 | 0.005699 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.32e-08 | 0.0114 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.86e-08 | 0.02279 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.81e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.1e-09 | 0.008548 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 9.8e-09 | 0.0114 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1319 | 0.1319 | -1.21e-08 | 0.006596 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -2.96e-09 | 0.002865 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.05699 | 0.05699 | -2.4e-10 | 0.002849 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.114 | 0.114 | 3.93e-08 | 0.005699 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.456 | 0.456 | 7.6e-09 | 0.0228 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1889 | 0.1889 | -4.71e-08 | 0.009443 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.92e-08 | 0.00648 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.93e-08 | 0.0171 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.9e-09 | 0.03419 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3e-07 | 0.06838 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8e-10 | 0.00285 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.98e-09 | 0.00285 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.66e-08 | 0.005699 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.57e-08 | 0.0114 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.77 | 8.974e+05 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.82e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.3e-10 | 0.002873 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.000156 | 0.000156 | 2.88e-11 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.9e-08 | 0.0114 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.132 | 0.132 | 1.58e-08 | 0.006599 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.1321 | 0.1321 | 2.31e-08 | 0.006605 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1149 | 0.1149 | 2.26e-08 | 0.005747 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 8e-10 | 0.006596 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.09e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.6e-14 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.5e-13 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.3e-12 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.52e-08 | 0.005699 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.32e-08 | 0.0114 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.86e-08 | 0.02279 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.81e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.1e-09 | 0.008548 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -2.62e-09 | 0.002865 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.05699 | 0.05699 | -2.99e-09 | 0.00285 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.3e-10 | 0.002873 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.228 | 0.228 | 3.57e-08 | 0.0114 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.1319 | 0.1319 | -7.8e-09 | 0.006597 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.132 | 0.132 | 1.38e-08 | 0.006601 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.5699 | 0.5699 | -4.38e-08 | 0.02849 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.132 | 0.132 | 1.89e-08 | 0.006601 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.92e-08 | 0.00648 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.93e-08 | 0.0171 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.9e-09 | 0.03419 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3e-07 | 0.06838 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8e-10 | 0.00285 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.98e-09 | 0.00285 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.66e-08 | 0.005699 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.57e-08 | 0.0114 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.77 | 8.974e+05 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 4.338e-06 | 4.338e-06 | -3.82e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.228 | 0.228 | 9.8e-09 | 0.0114 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.000156 | 0.000156 | 2.88e-11 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.0573 | 0.0573 | -2.96e-09 | 0.002865 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.135 | 0.135 | 9.2e-09 | 0.006751 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 0.1816 | 0.1816 | -9.2e-09 | 0.009081 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 0.2956 | 0.2956 | -1.4e-09 | 0.01478 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.182e-06 | 2.182e-06 | 5.1e-14 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.05699 | 0.05699 | -2.4e-10 | 0.002849 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 0.114 | 0.114 | 3.93e-08 | 0.005699 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.456 | 0.456 | 7.6e-09 | 0.0228 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1889 | 0.1889 | -4.71e-08 | 0.009443 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 2.182e-06 | 2.182e-06 | -1.09e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 8.675e-06 | 8.675e-06 | 6.6e-14 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 1.735e-05 | 1.735e-05 | 1.5e-13 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 3.471e-05 | 3.471e-05 | -4.3e-12 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 0.114 | 0.114 | 3.52e-08 | 0.005699 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 0.2279 | -5.32e-08 | 0.0114 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 0.4559 | 2.86e-08 | 0.02279 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 2.266e-06 | 2.266e-06 | -1.81e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 0.171 | 0.171 | 7.1e-09 | 0.008548 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.05747 | 0.05747 | 1.3e-10 | 0.002873 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1319 | 0.1319 | -1.21e-08 | 0.006596 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 0.228 | 0.228 | 1.9e-08 | 0.0114 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.9118 | 0.9118 | -5.17e-08 | 0.04559 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.135 | 0.135 | 7.9e-09 | 0.006751 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.1351 | 0.1351 | 4.44e-08 | 0.006754 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.1352 | 0.1352 | -5.8e-08 | 0.00676 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.05699 | 0.05699 | -8.4e-10 | 0.002849 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.132 | 0.132 | 1.58e-08 | 0.006599 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.1321 | 0.1321 | 2.31e-08 | 0.006605 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.1149 | 0.1149 | 2.26e-08 | 0.005747 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1319 | 0.1319 | 8e-10 | 0.006596 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 0.1296 | 1.92e-08 | 0.00648 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 0.3419 | -5.93e-08 | 0.0171 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 0.6838 | -7.9e-09 | 0.03419 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 1.368 | 3e-07 | 0.06838 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 0.06737 | 4.5e-10 | 0.003368 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 0.05699 | -8e-10 | 0.00285 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 0.05699 | -8.98e-09 | 0.00285 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 0.114 | 0.114 | -3.66e-08 | 0.005699 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 0.228 | 0.228 | 3.57e-08 | 0.0114 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.795e+07 | 1.795e+07 | 3.77 | 8.974e+05 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_8 (A=0 SLEEP=1) total against the reference: STA 0.456 pW, SPICE 0.456 pW, error -3.553e-05 pW against 1 pW.
- Unmodified library: v1 isobufsrc_8 (A=0 SLEEP=1) unmodified against the reference: STA 0.456 pW, SPICE 0.456 pW, error -3.553e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_8 (A=0 SLEEP=0) VPWR against the reference: STA 0.0007537 pW, SPICE 0.0007466 pW, error 7.073e-06 pW against 0.001 pW.
- View against the states' booking: v1 lsbuf_lh_hl_isowell_tap_4 (A=1) VPWR against the states' booking: STA 0.1352 pW, SPICE 0.1352 pW, error -5.8e-08 pW against 0.00676 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 2.266e-06 pW
- lpflow_clkbufkapwr_1 A=0: 0.06737 pW
- lpflow_clkbufkapwr_1 A=1: 0.06737 pW
- lpflow_clkbufkapwr_16 A=0: 0.9118 pW
- lpflow_clkbufkapwr_16 A=1: 0.228 pW
- lpflow_clkbufkapwr_2 A=0: 0.114 pW
- lpflow_clkbufkapwr_2 A=1: 0.05699 pW
- lpflow_clkbufkapwr_4 A=0: 0.2279 pW
- lpflow_clkbufkapwr_4 A=1: 0.05699 pW
- lpflow_clkbufkapwr_8 A=0: 0.4559 pW
- lpflow_clkbufkapwr_8 A=1: 0.114 pW
- lpflow_clkinvkapwr_1 A=0: 2.182e-06 pW
- lpflow_clkinvkapwr_1 A=1: 0.1296 pW
- lpflow_clkinvkapwr_16 A=0: 3.471e-05 pW
- lpflow_clkinvkapwr_2 A=0: 4.338e-06 pW
- lpflow_clkinvkapwr_2 A=1: 0.171 pW
- lpflow_clkinvkapwr_4 A=0: 8.675e-06 pW
- lpflow_clkinvkapwr_4 A=1: 0.3419 pW
- lpflow_clkinvkapwr_8 A=0: 1.735e-05 pW
- lpflow_clkinvkapwr_8 A=1: 0.6838 pW
- lpflow_decapkapwr_12 always: 3.811e-25 pW
- lpflow_decapkapwr_3 always: 3.758e-20 pW
- lpflow_decapkapwr_4 always: 9.211e-22 pW
- lpflow_decapkapwr_6 always: 1.519e-23 pW
- lpflow_decapkapwr_8 always: -2.033e-24 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.1319 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=1: 0.1889 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.1319 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.132 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.05699 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.000156 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.1319 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.1319 pW
- lpflow_isobufsrc_1 A=0 SLEEP=0: 0.05699 pW
- lpflow_isobufsrc_1 A=0 SLEEP=1: 0.05699 pW
- lpflow_isobufsrc_1 A=1 SLEEP=0: 0.132 pW
- lpflow_isobufsrc_1 A=1 SLEEP=1: 0.1319 pW
- lpflow_isobufsrc_2 A=0 SLEEP=0: 0.114 pW
- lpflow_isobufsrc_2 A=0 SLEEP=1: 0.114 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.1321 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.132 pW
- lpflow_isobufsrc_4 A=0 SLEEP=0: 0.228 pW
- lpflow_isobufsrc_4 A=0 SLEEP=1: 0.228 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.05747 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.0573 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.0007608 pW
- lpflow_isobufsrc_8 A=0 SLEEP=1: 0.456 pW
- lpflow_isobufsrc_8 A=1 SLEEP=0: 0.1149 pW
- lpflow_isobufsrc_8 A=1 SLEEP=1: 0.5699 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=0: 0.2854 pW
- lpflow_isobufsrckapwr_16 A=1 SLEEP=1: 0.9691 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.135 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=1: 0.192 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=0: 0.1816 pW
- lpflow_lsbuf_lh_hl_isowell_tap_2 A=1: 0.1921 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=0: 0.2956 pW
- lpflow_lsbuf_lh_hl_isowell_tap_4 A=1: 0.1922 pW
- lpflow_lsbuf_lh_isowell_4 A=0: 0.2956 pW
- lpflow_lsbuf_lh_isowell_4 A=1: 0.1922 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.135 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=1: 0.192 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=0: 0.1816 pW
- lpflow_lsbuf_lh_isowell_tap_2 A=1: 0.1921 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=0: 0.2956 pW
- lpflow_lsbuf_lh_isowell_tap_4 A=1: 0.1922 pW
