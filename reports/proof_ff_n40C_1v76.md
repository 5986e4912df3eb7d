# Proof at ff_n40C_1v76

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_n40C_1v76/char.lib |
| VPWR | build/proof/ff_n40C_1v76/view_VPWR.lib |
| KAPWR | build/proof/ff_n40C_1v76/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_n40C_1v76/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_n40C_1v76/view_VPWRIN.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 and D=1 SLEEP_B=0 Q=1 fail their screen: only op and op_gmin keep Q, op_src and settle_low do not converge and settle_high loses Q (0.687 V) |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 fails its screen: only op and settle_high converge |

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

77 of the 77 states walked converged and held every output at its level, in one session for each of the 32 cells.
The largest difference between the device bulk currents and I(VPB) was 9.45e-21 A (I(VPB) 2.618e-11 A), and between the supply side and the ground side -4.47e-05 pW (ground side 1.533e+08 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 10.8 | 10.8 | 6.555e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 2.542 | 2.542 | 2.989e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 54 | 54 | -2.215e-05 | 2.7 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 2.701 | 2.701 | 2.948e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 5.401 | 5.401 | -4.233e-07 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.7595 | 0.7594 | 7.319e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 2.699 | 2.699 | 8.522e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 2.703 | 2.703 | 4.145e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 2.544 | 2.544 | -4.113e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v0 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 10.8 | 10.8 | 1.587e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 2.542 | 2.542 | -1.581e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.08 | 46.08 | -6.01e-06 | 2.304 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 2.701 | 2.701 | 6.975e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 5.4 | 5.4 | -2.611e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 43.21 | 43.21 | 9.502e-06 | 2.16 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.701 | 2.701 | 2.856e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 5.237 | 5.237 | 3.865e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.24 | 5.24 | -1.823e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v1 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v1 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 2.735 | 2.735 | -3.491e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.06111 | 0.06111 | 1.153e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54 | 54 | -4.84e-06 | 2.7 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 2.546 | 2.546 | 4.267e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 2.555 | 2.555 | 4.013e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 10.94 | 10.94 | -1.286e-06 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.701 | 2.701 | -6.235e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 5.081 | 5.081 | -8.34e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 2.544 | 2.544 | -9.028e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v2 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 2.885 | 2.885 | 3.315e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.703 | 2.703 | 3.027e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 13.56 | 13.56 | 8.108e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 2.584 | 2.584 | -1.244e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 2.63 | 2.63 | 1.439e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 53.99 | 53.99 | -1.711e-06 | 2.699 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 5.079 | 5.079 | -5.927e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 5.238 | 5.238 | -4.12e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 2.598 | 2.598 | 2.342e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v3 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v3 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 10.8 | 10.8 | 1.587e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.06111 | 0.06111 | 1.153e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.08 | 46.08 | -6.01e-06 | 2.304 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -8.352e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -6.731e-08 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -2.084e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 2.701 | 2.701 | 6.975e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 5.4 | 5.4 | -2.611e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 43.21 | 43.21 | 9.502e-06 | 2.16 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.701 | 2.701 | 2.856e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 5.237 | 5.237 | 3.865e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.24 | 5.24 | -1.823e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v4 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 2.735 | 2.735 | -3.491e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 2.542 | 2.542 | -1.581e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54 | 54 | -4.84e-06 | 2.7 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -7.848e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 2.546 | 2.546 | 4.267e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 2.555 | 2.555 | 4.013e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 10.94 | 10.94 | -1.286e-06 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.701 | 2.701 | -6.235e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 5.081 | 5.081 | -8.34e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 2.544 | 2.544 | -9.028e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v5 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v5 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 10.8 | 10.8 | 6.555e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 2.542 | 2.542 | 2.989e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 54 | 54 | -2.385e-05 | 2.7 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 2.701 | 2.701 | 2.948e-07 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 5.401 | 5.401 | -4.233e-07 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.7595 | 0.7594 | 7.319e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 2.699 | 2.699 | 8.522e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 2.703 | 2.703 | 4.145e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 2.544 | 2.544 | -4.113e-07 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v0 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v0 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 10.8 | 10.8 | 1.587e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 2.542 | 2.542 | -1.581e-07 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.08 | 46.08 | -4.94e-06 | 2.304 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 2.701 | 2.701 | 6.975e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 5.4 | 5.4 | -2.611e-06 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 43.21 | 43.21 | 9.502e-06 | 2.16 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.701 | 2.701 | 2.856e-07 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 5.237 | 5.237 | 3.865e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.24 | 5.24 | -1.823e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v1 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v1 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 2.735 | 2.735 | -3.491e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.06111 | 0.06111 | 1.153e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54 | 54 | -5.74e-06 | 2.7 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 2.546 | 2.546 | 4.267e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 2.555 | 2.555 | 4.013e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 10.94 | 10.94 | -1.286e-06 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.701 | 2.701 | -6.235e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 5.081 | 5.081 | -8.34e-07 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 2.544 | 2.544 | -9.028e-09 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v2 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v2 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 2.885 | 2.885 | 3.315e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.703 | 2.703 | 3.027e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 13.56 | 13.56 | 5.111e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 2.584 | 2.584 | -1.244e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 2.63 | 2.63 | 1.439e-06 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 53.99 | 53.99 | -1.711e-06 | 2.699 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 5.079 | 5.079 | -5.927e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 5.238 | 5.238 | -4.12e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 2.598 | 2.598 | 2.342e-07 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v3 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v3 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.003664 | 0.003664 | 2.169e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 10.8 | 10.8 | 1.587e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.06111 | 0.06111 | 1.153e-07 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.08 | 46.08 | -4.94e-06 | 2.304 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.618 | -6.482e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 7.72 | 7.72 | -3.103e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 | -5.214e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 2.701 | 2.701 | 6.975e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 5.4 | 5.4 | -2.611e-06 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 43.21 | 43.21 | 9.502e-06 | 2.16 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 2.701 | 2.701 | 2.856e-07 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 5.237 | 5.237 | 3.865e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 5.24 | 5.24 | -1.823e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001832 | 0.001832 | -5.101e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.007328 | 0.007328 | -4.252e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01466 | 0.01466 | -8.703e-10 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02931 | 0.02931 | -2.519e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 2.298 | 2.298 | 1.641e-07 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 5.401 | 5.401 | -3.862e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 10.8 | 10.8 | 2.06e-06 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v4 | clkbufkapwr_16 | A=0 | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v4 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 | -7.415e-12 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 8.098 | 8.098 | -1.027e-06 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 2.735 | 2.735 | -3.491e-07 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 2.542 | 2.542 | -1.581e-07 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54 | 54 | -5.74e-06 | 2.7 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 7.316 | -1.363e-06 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 7.32 | 7.32 | -3.448e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 7.329 | 7.329 | -9.523e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 2.546 | 2.546 | 4.267e-07 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 2.555 | 2.555 | 4.013e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 10.94 | 10.94 | -1.286e-06 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 2.701 | 2.701 | -6.235e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 5.081 | 5.081 | -8.34e-07 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 2.544 | 2.544 | -9.028e-09 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 4.786 | 4.786 | -3.998e-07 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 16.2 | 16.2 | -2.495e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v5 | clkinvkapwr_16 | A=1 | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v5 | clkbufkapwr_1 | A=1 | 2.298 | 2.298 | 1.64e-07 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 2.703 | 2.703 | 3.234e-07 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 2.707 | 2.707 | 7.965e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 5.413 | 5.413 | 2.04e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 10.83 | 10.83 | 4.279e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | 2.205e-24 | -2.205e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 4.517e-24 | -4.517e-24 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 3.451e-19 | -3.451e-19 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 4.985e-25 | -4.985e-25 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -5.658e-24 | 5.658e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.173e-10 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.555e-07 | 0.5401 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 2.542 | 2.542 | -1.681e-08 | 0.1271 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -7.207e-07 | 0.5401 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.496e-06 | 2.16 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 2.701 | 2.701 | 2.948e-07 | 0.1351 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 5.401 | 5.401 | -4.233e-07 | 0.27 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.7595 | 0.7595 | 3.966e-05 | 0.03797 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 2.699 | 2.699 | -1.952e-07 | 0.135 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 2.703 | 2.703 | 3.665e-07 | 0.1351 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -4.113e-07 | 0.1272 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.101e-10 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.252e-10 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.704e-10 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.519e-09 | 0.001466 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.642e-07 | 0.1149 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.862e-07 | 0.27 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.415e-12 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -6.927e-07 | 0.5401 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 2.542 | 2.542 | -1.581e-07 | 0.1271 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | -1.557e-06 | 0.1442 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.701 | 2.701 | 2.183e-07 | 0.1351 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.4 | 5.4 | -6.156e-07 | 0.27 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 43.21 | 43.21 | -8.119e-07 | 2.16 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.701 | 2.701 | 2.856e-07 | 0.1351 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 5.237 | 5.237 | 1.311e-06 | 0.2618 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.24 | 5.24 | -1.823e-07 | 0.262 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -3.998e-07 | 0.2393 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.495e-07 | 0.8098 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.234e-07 | 0.1352 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 7.965e-08 | 0.1353 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.279e-07 | 0.5413 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.173e-10 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.491e-07 | 0.1368 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.06111 | 0.06111 | 2.627e-08 | 0.003055 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.556e-07 | 0.5401 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.2 | 43.2 | -5.496e-06 | 2.16 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 2.546 | 2.546 | 4.267e-07 | 0.1273 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 2.555 | 2.555 | 4.013e-08 | 0.1278 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 10.94 | 10.94 | -1.286e-06 | 0.5471 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.701 | 2.701 | -1.195e-06 | 0.135 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 5.081 | 5.081 | -8.34e-07 | 0.254 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -2.579e-07 | 0.1272 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.101e-10 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.252e-10 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.704e-10 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.519e-09 | 0.001466 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.642e-07 | 0.1149 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.862e-07 | 0.27 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.415e-12 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | 1.116e-06 | 0.1442 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 2.703 | 2.703 | 3.027e-07 | 0.1352 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.491e-07 | 0.1368 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 10.83 | 10.83 | 4.302e-07 | 0.5413 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 2.584 | 2.584 | 4.327e-08 | 0.1292 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 2.63 | 2.63 | -4.652e-07 | 0.1315 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 53.99 | 53.99 | -1.711e-06 | 2.699 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 5.079 | 5.079 | -5.927e-07 | 0.254 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 5.238 | 5.238 | -4.12e-07 | 0.2619 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 2.598 | 2.598 | 1.381e-07 | 0.1299 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -3.998e-07 | 0.2393 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.495e-07 | 0.8098 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.234e-07 | 0.1352 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 7.965e-08 | 0.1353 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.279e-07 | 0.5413 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.173e-10 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -6.927e-07 | 0.5401 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.06111 | 0.06111 | 2.627e-08 | 0.003055 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | -1.557e-06 | 0.1442 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.351e-07 | 0.2308 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.749e-08 | 0.3859 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.086e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.857e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.701 | 2.701 | 2.183e-07 | 0.1351 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.4 | 5.4 | -6.156e-07 | 0.27 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 43.21 | 43.21 | -8.119e-07 | 2.16 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.701 | 2.701 | 2.856e-07 | 0.1351 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 5.237 | 5.237 | 1.311e-06 | 0.2618 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.24 | 5.24 | -1.823e-07 | 0.262 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.101e-10 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.252e-10 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.704e-10 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.519e-09 | 0.001466 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.642e-07 | 0.1149 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.862e-07 | 0.27 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.152e-06 | 1.08 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.495e-06 | 2.16 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.415e-12 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.491e-07 | 0.1368 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 2.542 | 2.542 | -1.581e-07 | 0.1271 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.556e-07 | 0.5401 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.2 | 43.2 | -5.496e-06 | 2.16 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.381e-07 | 0.2308 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.602e-07 | 0.231 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.277e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.246e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 2.546 | 2.546 | 4.267e-07 | 0.1273 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 2.555 | 2.555 | 4.013e-08 | 0.1278 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 10.94 | 10.94 | -1.286e-06 | 0.5471 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.701 | 2.701 | -1.195e-06 | 0.135 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 5.081 | 5.081 | -8.34e-07 | 0.254 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -2.579e-07 | 0.1272 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -3.998e-07 | 0.2393 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.495e-07 | 0.8098 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -4.969e-07 | 1.62 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8.004e-06 | 3.239 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.234e-07 | 0.1352 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 7.965e-08 | 0.1353 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.279e-07 | 0.5413 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | 1.551e-24 | -1.551e-24 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | -4.2e-24 | 4.2e-24 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | 3.107e-25 | -3.107e-25 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 2.925e-25 | -2.925e-25 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | -5.857e-25 | 5.857e-25 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.38 | 7.667e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.17e-10 | 0.0001832 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.6e-07 | 0.5401 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 2.542 | 2.542 | -1.6e-08 | 0.1271 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -7.2e-07 | 0.5401 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 2.701 | 2.701 | 2.95e-07 | 0.1351 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 5.401 | 5.401 | -4.23e-07 | 0.27 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.7595 | 0.7595 | 3.4e-09 | 0.03798 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 2.699 | 2.699 | -2.94e-07 | 0.135 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 2.703 | 2.703 | 1.42e-07 | 0.1351 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -4.11e-07 | 0.1272 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.1e-10 | 9.161e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.25e-10 | 0.0003664 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.7e-10 | 0.0007328 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.52e-09 | 0.001466 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.86e-07 | 0.27 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.15e-06 | 1.08 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.4e-12 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -7.1e-07 | 0.5401 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 2.542 | 2.542 | -1.58e-07 | 0.1271 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | 9.7e-08 | 0.1442 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.701 | 2.701 | 2.2e-07 | 0.1351 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.4 | 5.4 | -6.16e-07 | 0.27 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 43.21 | 43.21 | -1.31e-06 | 2.16 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.701 | 2.701 | 2.86e-07 | 0.1351 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 5.237 | 5.237 | 2.97e-07 | 0.2618 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.24 | 5.24 | -1.82e-07 | 0.262 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -4e-07 | 0.2393 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.5e-07 | 0.8098 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -5e-07 | 1.62 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8e-06 | 3.239 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.23e-07 | 0.1352 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 8e-08 | 0.1353 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.3e-07 | 0.5413 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.4 | 7.667e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.17e-10 | 0.0001832 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.49e-07 | 0.1368 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.06111 | 0.06111 | 6.1e-10 | 0.003055 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.6e-07 | 0.5401 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 2.546 | 2.546 | 4.27e-07 | 0.1273 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 2.555 | 2.555 | 4e-08 | 0.1278 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 10.94 | 10.94 | -1.29e-06 | 0.5471 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.701 | 2.701 | -1.88e-07 | 0.135 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 5.081 | 5.081 | -8.34e-07 | 0.254 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -2.59e-07 | 0.1272 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.1e-10 | 9.161e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.25e-10 | 0.0003664 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.7e-10 | 0.0007328 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.52e-09 | 0.001466 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.86e-07 | 0.27 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.15e-06 | 1.08 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.4e-12 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | -9.4e-08 | 0.1442 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 2.703 | 2.703 | 3.03e-07 | 0.1352 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.49e-07 | 0.1368 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 10.83 | 10.83 | 4.3e-07 | 0.5413 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 2.584 | 2.584 | 2.05e-07 | 0.1292 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 2.63 | 2.63 | 3.35e-07 | 0.1315 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 53.99 | 53.99 | -1.71e-06 | 2.699 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 5.079 | 5.079 | -5.93e-07 | 0.254 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 5.238 | 5.238 | -4.12e-07 | 0.2619 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 2.598 | 2.598 | 1.56e-07 | 0.1299 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -4e-07 | 0.2393 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.5e-07 | 0.8098 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -5e-07 | 1.62 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8e-06 | 3.239 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.23e-07 | 0.1352 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 8e-08 | 0.1353 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.3e-07 | 0.5413 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.4 | 7.667e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 0.003664 | 2.17e-10 | 0.0001832 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 10.8 | 10.8 | -7.1e-07 | 0.5401 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.06111 | 0.06111 | 6.1e-10 | 0.003055 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 2.885 | 2.885 | 9.7e-08 | 0.1442 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 4.616 | 4.616 | -8.35e-07 | 0.2308 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 7.718 | 7.718 | -6.7e-08 | 0.3859 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 13.12 | 13.12 | -2.1e-07 | 0.6558 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001832 | 0.001832 | 1.86e-10 | 9.161e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 2.701 | 2.701 | 2.2e-07 | 0.1351 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 5.4 | 5.4 | -6.16e-07 | 0.27 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 43.21 | 43.21 | -1.31e-06 | 2.16 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 2.701 | 2.701 | 2.86e-07 | 0.1351 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 5.237 | 5.237 | 2.97e-07 | 0.2618 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 5.24 | 5.24 | -1.82e-07 | 0.262 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 0.001832 | -5.1e-10 | 9.161e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 0.007328 | -4.25e-10 | 0.0003664 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 0.01466 | -8.7e-10 | 0.0007328 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 0.02931 | -2.52e-09 | 0.001466 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 5.401 | -3.86e-07 | 0.27 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 10.8 | 10.8 | 2.06e-06 | 0.54 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 21.6 | 21.6 | 4.15e-06 | 1.08 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001368 | 0.0001368 | -7.4e-12 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 8.098 | -1.027e-06 | 0.4049 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.735 | 2.735 | -3.49e-07 | 0.1368 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 2.542 | 2.542 | -1.58e-07 | 0.1271 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 10.8 | 10.8 | 6.6e-07 | 0.5401 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.2 | 43.2 | -5.5e-06 | 2.16 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 4.616 | 4.616 | -8.38e-07 | 0.2308 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 4.621 | 4.621 | -2.6e-07 | 0.231 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 4.63 | 4.63 | -4.28e-07 | 0.2315 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 2.699 | 2.699 | -5.25e-07 | 0.135 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 2.546 | 2.546 | 4.27e-07 | 0.1273 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 2.555 | 2.555 | 4e-08 | 0.1278 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 10.94 | 10.94 | -1.29e-06 | 0.5471 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 2.701 | 2.701 | -1.88e-07 | 0.135 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 5.081 | 5.081 | -8.34e-07 | 0.254 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 2.544 | 2.544 | -2.59e-07 | 0.1272 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 4.786 | -4e-07 | 0.2393 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 16.2 | 16.2 | -2.5e-07 | 0.8098 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 32.39 | -5e-07 | 1.62 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 64.78 | -8e-06 | 3.239 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 2.298 | 1.64e-07 | 0.1149 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 2.703 | 3.23e-07 | 0.1352 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 2.707 | 8e-08 | 0.1353 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 5.413 | 2.04e-07 | 0.2707 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 10.83 | 4.3e-07 | 0.5413 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 1.533e+08 | 1.533e+08 | -12.4 | 7.667e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.7595 pW, SPICE 0.7594 pW, error 7.319e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.7595 pW, SPICE 0.7594 pW, error 7.319e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.7595 pW, SPICE 0.7595 pW, error 3.966e-05 pW against 0.03797 pW.
- View against the states' booking: v0 clkinvkapwr_1 (A=0) KAPWR against the states' booking: STA 0.001832 pW, SPICE 0.001832 pW, error -5.1e-10 pW against 9.161e-05 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 0.0001368 pW
- lpflow_clkinvkapwr_1 A=0: 0.001832 pW
- lpflow_clkinvkapwr_16 A=0: 0.02931 pW
- lpflow_clkinvkapwr_2 A=0: 0.003664 pW
- lpflow_clkinvkapwr_4 A=0: 0.007328 pW
- lpflow_clkinvkapwr_8 A=0: 0.01466 pW
- lpflow_decapkapwr_12 always: -5.658e-24 pW
- lpflow_decapkapwr_3 always: 2.205e-24 pW
- lpflow_decapkapwr_4 always: 4.517e-24 pW
- lpflow_decapkapwr_6 always: 3.451e-19 pW
- lpflow_decapkapwr_8 always: 4.985e-25 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.06111 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.7594 pW
