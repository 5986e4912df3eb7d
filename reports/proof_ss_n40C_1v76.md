# Proof at ss_n40C_1v76

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v76/char.lib |
| VPWR | build/proof/ss_n40C_1v76/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v76/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v76/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v76/view_VPWRIN.lib |
| written named | build/lib/ss_n40C_1v76/utdrip_lpflow_ss_n40C_1v76.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 and D=0 SLEEP_B=0 Q=1 fail their screen: the five observations of the first spread from 1.04e-17 to 1.20e-17 A on VPWR, and op and settle_low of the second lose Q |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 5.92e-18 to 6.99e-18 A on VPWR, and of the second only the two settles converge |
| lpflow_clkinvkapwr_16 | the proof's reference does not converge: the operating point of A=0 with node 0 at ground fails gmin and source stepping |
| lpflow_clkbufkapwr_16 | the proof's reference does not converge: the operating point of A=1 with node 0 at ground fails gmin and source stepping |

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

69 of the 69 states walked converged and held every output at its level, in one session for each of the 29 cells.
The largest difference between the device bulk currents and I(VPB) was 2.03e-21 A (I(VPB) 5.139e-14 A), and between the supply side and the ground side 2.03e-05 pW (ground side 5.985e+07 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 5.985 | 5.985 | 6.081e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 3.462 | 3.462 | 7.224e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 29.92 | 29.92 | -2.455e-06 | 1.496 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -6.18e-09 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 1.496 | 1.496 | 2.854e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 2.992 | 2.992 | 2.151e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.04548 | 0.04548 | -4.622e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0909 | 0.09094 | -3.891e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 3.462 | 3.462 | -3.613e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -2.427e-06 | 1.273 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 1.496 | 1.496 | 1.288e-06 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 2.992 | 2.992 | -8.061e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 11.97 | 11.97 | -1.93e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 23.94 | 23.94 | -2.978e-06 | 1.197 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 4.958 | 4.958 | 7.36e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | 3.402e-07 | 1.496 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -6.18e-09 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 3.462 | 3.462 | -6.164e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 3.463 | 3.463 | 4.006e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2.994 | 2.994 | 4.3e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 5.989 | 5.989 | 8.6e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.462 | 3.462 | -4.083e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.519 | 1.519 | -2.83e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.496 | 1.496 | -1.643e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 7.482 | 7.482 | -1.15e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 3.468 | 3.468 | -1.878e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 3.473 | 3.473 | 4.747e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 14.96 | 14.96 | -1.526e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 29.92 | 29.92 | -3.153e-06 | 1.496 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 3.47 | 3.47 | -4.166e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -2.427e-06 | 1.273 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.064e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -4.053e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -6.179e-09 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -6.18e-09 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 1.496 | 1.496 | 1.288e-06 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 2.992 | 2.992 | -8.061e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 11.97 | 11.97 | -1.93e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 23.94 | 23.94 | -2.978e-06 | 1.197 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 4.958 | 4.958 | 7.36e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | 3.402e-07 | 1.496 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.249e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -3.512e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 3.462 | 3.462 | -6.164e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 3.463 | 3.463 | 4.006e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2.994 | 2.994 | 4.3e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 5.989 | 5.989 | 8.6e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.462 | 3.462 | -4.083e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 5.985 | 5.985 | 6.081e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 3.462 | 3.462 | 7.224e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 29.92 | 29.92 | -3.295e-06 | 1.496 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 1.496 | 1.496 | 2.854e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 2.992 | 2.992 | 2.151e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.04548 | 0.04548 | -4.622e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0909 | 0.09094 | -3.891e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 3.462 | 3.462 | -3.613e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -1.867e-06 | 1.273 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 1.496 | 1.496 | 1.288e-06 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 2.992 | 2.992 | -8.061e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 11.97 | 11.97 | -1.93e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 23.94 | 23.94 | -2.978e-06 | 1.197 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 4.958 | 4.958 | 7.36e-08 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | -4.998e-07 | 1.496 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 3.462 | 3.462 | -6.164e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 3.463 | 3.463 | 4.006e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 2.994 | 2.994 | 4.3e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 5.989 | 5.989 | 8.6e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.462 | 3.462 | -4.083e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.519 | 1.519 | -2.83e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.496 | 1.496 | -1.643e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 7.482 | 7.482 | -1.04e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 3.468 | 3.468 | -1.878e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 3.473 | 3.473 | 4.747e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 14.96 | 14.96 | -1.526e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 29.92 | 29.92 | -3.153e-06 | 1.496 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 3.47 | 3.47 | -4.166e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -1.867e-06 | 1.273 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 | -8.053e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 | -4.618e-08 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 1.496 | 1.496 | 1.288e-06 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 2.992 | 2.992 | -8.061e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 11.97 | 11.97 | -1.93e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 23.94 | 23.94 | -2.978e-06 | 1.197 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 4.958 | 4.958 | 7.36e-08 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 3.51e-06 | 3.51e-06 | 3.536e-13 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 1.397e-05 | 1.397e-05 | -3.112e-12 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 2.795e-05 | 2.795e-05 | 3.671e-12 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 2.992 | 2.992 | 2.321e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 5.985 | 5.985 | -3.666e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 11.97 | 11.97 | -4.16e-06 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 3.511e-06 | 3.511e-06 | -7.437e-13 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | -4.998e-07 | 1.496 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 5.034 | 2.774e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 5.034 | 5.034 | -1.312e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 3.462 | 3.462 | -6.164e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 3.463 | 3.463 | 4.006e-07 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 2.994 | 2.994 | 4.3e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 5.989 | 5.989 | 8.6e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.462 | 3.462 | -4.083e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 3.402 | 3.402 | 2.55e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 8.977 | 8.977 | 2.166e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 17.95 | 17.95 | 3.915e-06 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 1.768 | 1.768 | -1.615e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 1.496 | 1.496 | -1.529e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 1.496 | 1.496 | -2.008e-07 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 2.992 | 2.992 | -3.569e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -4.198e-24 | 4.198e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 3.691e-18 | -3.691e-18 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 5.539e-20 | -5.539e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | -5.382e-24 | 5.382e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | 1.594e-24 | -1.594e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ss_n40C_1v76/utdrip_lpflow_ss_n40C_1v76.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 5.985 | 5.985 | 6.081e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 3.462 | 3.462 | 7.224e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 29.92 | 29.92 | -3.295e-06 | 1.496 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -1.867e-06 | 1.273 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | -4.998e-07 | 1.496 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1.519 | 1.519 | -2.83e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 1.496 | 1.496 | -1.643e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 7.482 | 7.482 | -1.04e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 6.987e-06 | 6.987e-06 | 7.766e-14 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 | 3.608e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 | 4.814e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 25.46 | -1.867e-06 | 1.273 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 | -4.464e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 4.488 | 4.488 | -3.44e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 | -4.362e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 | 1.193e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 29.92 | -4.998e-07 | 1.496 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 5.034 | -6.149e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.28e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.092e-08 | 0.2992 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.462 | 3.462 | 6.505e-08 | 0.1731 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 1.542e-08 | 0.2992 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.794e-07 | 1.197 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 1.496 | 1.496 | 2.854e-07 | 0.07481 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 2.992 | 2.992 | 2.152e-07 | 0.1496 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.04548 | 0.04548 | 4.077e-07 | 0.002274 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0909 | 0.09094 | -3.709e-05 | 0.004547 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -3.613e-07 | 0.1731 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.543e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.115e-12 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.671e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.321e-07 | 0.1496 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.666e-07 | 0.2992 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -4.158e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 2.358e-08 | 0.2992 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | 1.192e-07 | 0.1731 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | -5.992e-07 | 0.07594 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.794e-07 | 1.197 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.496 | 1.496 | 2.795e-07 | 0.07481 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.992 | 2.992 | 2.097e-07 | 0.1496 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 11.97 | 11.97 | -1.817e-06 | 0.5985 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 23.94 | 23.94 | -3.018e-06 | 1.197 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 4.958 | 4.958 | 7.36e-08 | 0.2479 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.166e-07 | 0.4488 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.915e-06 | 0.8977 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.529e-07 | 0.07481 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.008e-07 | 0.07481 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.569e-07 | 0.1496 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.28e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.362e-07 | 0.07486 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.007945 | 0.007945 | -3.862e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.081e-08 | 0.2992 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 23.94 | 23.94 | 2.794e-07 | 1.197 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | -6.164e-08 | 0.1731 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 3.463 | 3.463 | 4.006e-07 | 0.1731 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.994 | 2.994 | 4.3e-08 | 0.1497 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 5.989 | 5.989 | 8.6e-08 | 0.2994 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -4.155e-07 | 0.1731 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.543e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.115e-12 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.671e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.321e-07 | 0.1496 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.666e-07 | 0.2992 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -4.158e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | -1.753e-06 | 0.07594 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 1.496 | 1.496 | -1.643e-07 | 0.07481 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.362e-07 | 0.07486 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 5.985 | 5.985 | -7.137e-07 | 0.2992 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 3.468 | 3.468 | 1.055e-07 | 0.1734 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 3.473 | 3.473 | -1.099e-07 | 0.1737 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 14.96 | 14.96 | -1.526e-06 | 0.7481 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 29.92 | 29.92 | -3.153e-06 | 1.496 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 3.47 | 3.47 | -2.635e-07 | 0.1735 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.166e-07 | 0.4488 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.915e-06 | 0.8977 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.529e-07 | 0.07481 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.008e-07 | 0.07481 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.569e-07 | 0.1496 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.28e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 2.358e-08 | 0.2992 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.007945 | 0.007945 | -3.862e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | -5.992e-07 | 0.07594 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.794e-07 | 1.197 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.064e-07 | 0.1769 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.053e-08 | 0.2381 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6.18e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.347e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.496 | 1.496 | 2.795e-07 | 0.07481 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.992 | 2.992 | 2.097e-07 | 0.1496 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 11.97 | 11.97 | -1.817e-06 | 0.5985 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 23.94 | 23.94 | -3.018e-06 | 1.197 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 4.958 | 4.958 | 7.36e-08 | 0.2479 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.543e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.115e-12 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.671e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.321e-07 | 0.1496 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.666e-07 | 0.2992 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -4.158e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.362e-07 | 0.07486 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | 1.192e-07 | 0.1731 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.081e-08 | 0.2992 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 23.94 | 23.94 | 2.794e-07 | 1.197 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.081e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.943e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.343e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.168e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | -6.164e-08 | 0.1731 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 3.463 | 3.463 | 4.006e-07 | 0.1731 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.994 | 2.994 | 4.3e-08 | 0.1497 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 5.989 | 5.989 | 8.6e-08 | 0.2994 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -4.155e-07 | 0.1731 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.166e-07 | 0.4488 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.915e-06 | 0.8977 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.615e-07 | 0.08842 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.529e-07 | 0.07481 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.008e-07 | 0.07481 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.569e-07 | 0.1496 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 2.923e-24 | -2.923e-24 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -1.096e-24 | 1.096e-24 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | 1.455e-24 | -1.455e-24 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | -1.891e-25 | 1.891e-25 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -6.732e-26 | 6.732e-26 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.718 | 2.993e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.3e-14 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.1e-08 | 0.2992 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.462 | 3.462 | 6.7e-08 | 0.1731 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 5e-09 | 0.2992 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.8e-07 | 1.197 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 1.496 | 1.496 | 2.85e-07 | 0.07481 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 2.992 | 2.992 | 2.15e-07 | 0.1496 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.04548 | 0.04548 | -5.43e-09 | 0.002274 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0909 | 0.0909 | 5.4e-10 | 0.004545 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -3.61e-07 | 0.1731 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.54e-13 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.11e-12 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.67e-12 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.32e-07 | 0.1496 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.67e-07 | 0.2992 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -7.44e-13 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 2.4e-08 | 0.2992 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | 1.19e-07 | 0.1731 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | 2.38e-07 | 0.07594 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.8e-07 | 1.197 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.496 | 1.496 | 2.79e-07 | 0.07481 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.992 | 2.992 | 2.1e-07 | 0.1496 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 11.97 | 11.97 | -1.82e-06 | 0.5985 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 23.94 | 23.94 | -3.02e-06 | 1.197 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 4.958 | 4.958 | 7.4e-08 | 0.2479 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.17e-07 | 0.4488 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.92e-06 | 0.8977 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.53e-07 | 0.07481 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.01e-07 | 0.07481 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.57e-07 | 0.1496 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.72 | 2.993e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.3e-14 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.36e-07 | 0.07486 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.007945 | 0.007945 | -3.76e-10 | 0.0003972 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.1e-08 | 0.2992 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 23.94 | 23.94 | 2.8e-07 | 1.197 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | -6.2e-08 | 0.1731 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 3.463 | 3.463 | 4.01e-07 | 0.1731 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.994 | 2.994 | 4.3e-08 | 0.1497 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 5.989 | 5.989 | 8.6e-08 | 0.2994 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -4.15e-07 | 0.1731 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.54e-13 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.11e-12 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.67e-12 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.32e-07 | 0.1496 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.67e-07 | 0.2992 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -7.44e-13 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | -4.34e-07 | 0.07594 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 1.496 | 1.496 | -1.64e-07 | 0.07481 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.36e-07 | 0.07486 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 5.985 | 5.985 | -7.14e-07 | 0.2992 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 3.468 | 3.468 | -2.32e-07 | 0.1734 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 3.473 | 3.473 | 3.72e-07 | 0.1737 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 14.96 | 14.96 | -1.53e-06 | 0.7481 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 29.92 | 29.92 | -3.15e-06 | 1.496 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 3.47 | 3.47 | -2.49e-07 | 0.1735 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.17e-07 | 0.4488 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.92e-06 | 0.8977 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.53e-07 | 0.07481 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.01e-07 | 0.07481 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.57e-07 | 0.1496 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.72 | 2.993e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 6.987e-06 | 6.987e-06 | 8.3e-14 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 5.985 | 5.985 | 2.4e-08 | 0.2992 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.007945 | 0.007945 | -3.76e-10 | 0.0003972 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1.519 | 1.519 | 2.38e-07 | 0.07594 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 23.94 | 23.94 | 2.8e-07 | 1.197 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 3.537 | 3.537 | -4.06e-07 | 0.1769 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 4.761 | 4.761 | -4.1e-08 | 0.2381 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 7.754 | 7.754 | -6e-09 | 0.3877 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 3.51e-06 | 3.51e-06 | 2.35e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 1.496 | 1.496 | 2.79e-07 | 0.07481 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 2.992 | 2.992 | 2.1e-07 | 0.1496 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 11.97 | 11.97 | -1.82e-06 | 0.5985 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 23.94 | 23.94 | -3.02e-06 | 1.197 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 4.958 | 4.958 | 7.4e-08 | 0.2479 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 3.51e-06 | 3.51e-06 | 3.54e-13 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 1.397e-05 | 1.397e-05 | -3.11e-12 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 2.795e-05 | 2.795e-05 | 3.67e-12 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 2.992 | 2.32e-07 | 0.1496 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 5.985 | -3.67e-07 | 0.2992 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 11.97 | -4.16e-06 | 0.5985 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 3.511e-06 | 3.511e-06 | -7.44e-13 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 4.488 | -3.44e-07 | 0.2244 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.497 | 1.497 | -4.36e-07 | 0.07486 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | 1.19e-07 | 0.1731 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 5.985 | 5.985 | 6.1e-08 | 0.2992 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 23.94 | 23.94 | 2.8e-07 | 1.197 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 3.537 | 3.537 | -4.08e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 3.538 | 3.538 | 4.94e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 3.538 | 3.538 | -1.34e-07 | 0.1769 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 1.496 | 1.496 | -2.17e-07 | 0.07481 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.462 | 3.462 | -6.2e-08 | 0.1731 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 3.463 | 3.463 | 4.01e-07 | 0.1731 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 2.994 | 2.994 | 4.3e-08 | 0.1497 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 5.989 | 5.989 | 8.6e-08 | 0.2994 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.462 | 3.462 | -4.15e-07 | 0.1731 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 3.402 | 2.55e-07 | 0.1701 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 8.977 | 2.17e-07 | 0.4488 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 17.95 | 3.92e-06 | 0.8977 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 1.768 | -1.61e-07 | 0.08842 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 1.496 | -1.53e-07 | 0.07481 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 1.496 | -2.01e-07 | 0.07481 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 2.992 | -3.57e-07 | 0.1496 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 5.985e+07 | 5.985e+07 | 1.72 | 2.993e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.0909 pW, SPICE 0.09094 pW, error -3.891e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.0909 pW, SPICE 0.09094 pW, error -3.891e-05 pW against 1 pW.
- Written library: v1 isobufsrc_4 (A=0 SLEEP=1) written against the reference: STA 5.985 pW, SPICE 5.985 pW, error 3.608e-06 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.0909 pW, SPICE 0.09094 pW, error -3.709e-05 pW against 0.004547 pW.
- View against the states' booking: v0 clkbufkapwr_8 (A=0) KAPWR against the states' booking: STA 11.97 pW, SPICE 11.97 pW, error -4.16e-06 pW against 0.5985 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 3.511e-06 pW
- lpflow_clkinvkapwr_1 A=0: 3.51e-06 pW
- lpflow_clkinvkapwr_2 A=0: 6.987e-06 pW
- lpflow_clkinvkapwr_4 A=0: 1.397e-05 pW
- lpflow_clkinvkapwr_8 A=0: 2.795e-05 pW
- lpflow_decapkapwr_12 always: 1.594e-24 pW
- lpflow_decapkapwr_3 always: -4.198e-24 pW
- lpflow_decapkapwr_4 always: 3.691e-18 pW
- lpflow_decapkapwr_6 always: 5.539e-20 pW
- lpflow_decapkapwr_8 always: -5.382e-24 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.007945 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.09094 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.04548 pW
