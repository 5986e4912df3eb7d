# Proof at ff_n40C_1v56

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_n40C_1v56/char.lib |
| VPWR | build/proof/ff_n40C_1v56/view_VPWR.lib |
| KAPWR | build/proof/ff_n40C_1v56/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_n40C_1v56/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ff_n40C_1v56/view_VPWRIN.lib |
| written named | build/lib/ff_n40C_1v56/utdrip_lpflow_ff_n40C_1v56.lib |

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
The largest difference between the device bulk currents and I(VPB) was 8.65e-21 A (I(VPB) 3.194e-13 A), and between the supply side and the ground side 6.89e-05 pW (ground side 9.843e+07 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 2.071 | 2.071 | -6.2e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.4892 | 0.4892 | 1.198e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 10.35 | 10.35 | -1.21e-05 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.299 | 1.299 | -2.107e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.5183 | 0.5183 | -4.097e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1.035 | 1.035 | -3.39e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.05574 | 0.05574 | -4.546e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.1115 | 0.1114 | 1.93e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 0.5171 | 0.5171 | 3.552e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 0.5193 | 0.5193 | 1.049e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.4905 | 0.4905 | -4.798e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -1.781e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.754 | 0.754 | 2.446e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.5183 | 0.5183 | 7.436e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 1.035 | 1.035 | 2.227e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 4.143 | 4.143 | -5.432e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 8.285 | 8.285 | 8.854e-06 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.5183 | 0.5183 | -4.911e-08 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 1.003 | 1.003 | 9.477e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.006 | 1.006 | 4.744e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -3.872e-07 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.316 | 1.316 | -1.484e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.4924 | 0.4924 | 2.96e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.4988 | 0.4988 | -2.935e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1.085 | 1.085 | 9.295e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2.17 | 2.17 | 1.759e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.518 | 0.518 | 1.994e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 0.9765 | 0.9765 | -3.29e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.4905 | 0.4905 | 1.338e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.5417 | 0.5417 | 1.73e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.5196 | 0.5196 | 8.286e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.631 | 2.631 | 2.184e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.7539 | 0.7539 | -1.007e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.4922 | 0.4922 | -1.276e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.4984 | 0.4984 | 2.363e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 5.171 | 5.171 | -1.081e-07 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 10.34 | 10.34 | -5.476e-06 | 1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 0.9752 | 0.9752 | -1.488e-09 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 1.004 | 1.004 | 3.776e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.4974 | 0.4974 | -5.819e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -1.781e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.289 | 1.289 | 4.017e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -5.58e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.03e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 4.692e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.5183 | 0.5183 | 7.436e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 1.035 | 1.035 | 2.227e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 4.143 | 4.143 | -5.432e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 8.285 | 8.285 | 8.854e-06 | 1 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.5183 | 0.5183 | -4.911e-08 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 1.003 | 1.003 | 9.477e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.006 | 1.006 | 4.744e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -3.872e-07 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.7526 | 0.7526 | 1.928e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.207e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -8.129e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -8.804e-08 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.4924 | 0.4924 | 2.96e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.4988 | 0.4988 | -2.935e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 1.085 | 1.085 | 9.295e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 2.17 | 2.17 | 1.759e-07 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.518 | 0.518 | 1.994e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 0.9765 | 0.9765 | -3.29e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.4905 | 0.4905 | 1.338e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 2.071 | 2.071 | -6.2e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.4892 | 0.4892 | 1.198e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 10.35 | 10.35 | -1.23e-05 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.299 | 1.299 | -2.107e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.5183 | 0.5183 | -4.097e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1.035 | 1.035 | -3.39e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.05574 | 0.05574 | -4.546e-06 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.1115 | 0.1114 | 1.93e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 0.5171 | 0.5171 | 3.552e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 0.5193 | 0.5193 | 1.049e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.4905 | 0.4905 | -4.798e-08 | 1 | pass |
| v0 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v0 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v0 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v0 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v0 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v0 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v0 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v0 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v0 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v0 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v0 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v0 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v0 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v0 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v0 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -2.045e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.754 | 0.754 | 2.446e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.5183 | 0.5183 | 7.436e-07 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 1.035 | 1.035 | 2.227e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 4.143 | 4.143 | -5.432e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 8.285 | 8.285 | 8.854e-06 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.5183 | 0.5183 | -4.911e-08 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 1.003 | 1.003 | 9.477e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.006 | 1.006 | 4.744e-07 | 1 | pass |
| v1 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v1 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v1 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v1 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v1 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v1 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v1 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v1 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v1 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v1 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v1 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v1 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v1 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v1 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v1 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -6.072e-07 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.316 | 1.316 | -1.484e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.4924 | 0.4924 | 2.96e-08 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 0.4988 | 0.4988 | -2.935e-08 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1.085 | 1.085 | 9.295e-08 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2.17 | 2.17 | 1.759e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.518 | 0.518 | 1.994e-07 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 0.9765 | 0.9765 | -3.29e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.4905 | 0.4905 | 1.338e-07 | 1 | pass |
| v2 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v2 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v2 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v2 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v2 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v2 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v2 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v2 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v2 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v2 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v2 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v2 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v2 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v2 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v2 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.5417 | 0.5417 | 1.73e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.5196 | 0.5196 | 8.286e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.631 | 2.631 | 2.754e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.7539 | 0.7539 | -1.007e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.4922 | 0.4922 | -1.276e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 0.4984 | 0.4984 | 2.363e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 5.171 | 5.171 | -1.081e-07 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 10.34 | 10.34 | -5.476e-06 | 1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 0.9752 | 0.9752 | -1.488e-09 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 1.004 | 1.004 | 3.776e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.4974 | 0.4974 | -5.819e-08 | 1 | pass |
| v3 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v3 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v3 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v3 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v3 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v3 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v3 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v3 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v3 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v3 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v3 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v3 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v3 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v3 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v3 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -2.045e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.289 | 1.289 | 4.017e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.491 | -2.349e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.525 | 5.472e-07 | 1 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | 0.5183 | 0.5183 | 7.436e-07 | 1 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | 1.035 | 1.035 | 2.227e-07 | 1 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | 4.143 | 4.143 | -5.432e-05 | 1 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | 8.285 | 8.285 | 8.854e-06 | 1 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.5183 | 0.5183 | -4.911e-08 | 1 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | 1.003 | 1.003 | 9.477e-07 | 1 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | 1.006 | 1.006 | 4.744e-07 | 1 | pass |
| v4 | clkinvkapwr_1 | A=0 | 0.001287 | 0.001287 | -4.024e-10 | 1 | pass |
| v4 | clkinvkapwr_4 | A=0 | 0.005147 | 0.005147 | 3.573e-10 | 1 | pass |
| v4 | clkinvkapwr_8 | A=0 | 0.01029 | 0.01029 | 2.395e-09 | 1 | pass |
| v4 | clkinvkapwr_16 | A=0 | 0.02059 | 0.02059 | -4.942e-09 | 1 | pass |
| v4 | clkbufkapwr_1 | A=0 | 0.4406 | 0.4406 | 2.334e-08 | 1 | pass |
| v4 | clkbufkapwr_2 | A=0 | 1.035 | 1.035 | -3.372e-07 | 1 | pass |
| v4 | clkbufkapwr_4 | A=0 | 2.07 | 2.07 | 1.166e-07 | 1 | pass |
| v4 | clkbufkapwr_8 | A=0 | 4.139 | 4.139 | 2.724e-07 | 1 | pass |
| v4 | clkbufkapwr_16 | A=0 | 8.278 | 8.278 | -3.252e-07 | 1 | pass |
| v4 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v4 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v4 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v4 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v4 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v4 | bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 | 1.42e-11 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -6.072e-07 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.7526 | 0.7526 | 1.928e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 1.416 | -7.729e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.423 | 1.423 | -1.38e-07 | 1 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | 0.4924 | 0.4924 | 2.96e-08 | 1 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | 0.4988 | 0.4988 | -2.935e-08 | 1 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | 1.085 | 1.085 | 9.295e-08 | 1 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | 2.17 | 2.17 | 1.759e-07 | 1 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.518 | 0.518 | 1.994e-07 | 1 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | 0.9765 | 0.9765 | -3.29e-08 | 1 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.4905 | 0.4905 | 1.338e-07 | 1 | pass |
| v5 | clkinvkapwr_1 | A=1 | 0.9168 | 0.9168 | -5.498e-08 | 1 | pass |
| v5 | clkinvkapwr_4 | A=1 | 3.102 | 3.102 | -3.594e-07 | 1 | pass |
| v5 | clkinvkapwr_8 | A=1 | 6.205 | 6.205 | 1.531e-07 | 1 | pass |
| v5 | clkinvkapwr_16 | A=1 | 12.41 | 12.41 | 2.573e-07 | 1 | pass |
| v5 | clkbufkapwr_1 | A=1 | 0.4406 | 0.4406 | 2.333e-08 | 1 | pass |
| v5 | clkbufkapwr_2 | A=1 | 0.5196 | 0.5196 | 1.156e-08 | 1 | pass |
| v5 | clkbufkapwr_4 | A=1 | 0.5222 | 0.5222 | -2.442e-08 | 1 | pass |
| v5 | clkbufkapwr_8 | A=1 | 1.044 | 1.044 | -3.333e-07 | 1 | pass |
| v5 | clkbufkapwr_16 | A=1 | 2.089 | 2.089 | 1.935e-07 | 1 | pass |
| v5 | decapkapwr_3 | always | 0 | -7.232e-24 | 7.232e-24 | 1 | pass |
| v5 | decapkapwr_4 | always | 0 | 5.29e-18 | -5.29e-18 | 1 | pass |
| v5 | decapkapwr_6 | always | 0 | 1.869e-20 | -1.869e-20 | 1 | pass |
| v5 | decapkapwr_8 | always | 0 | 8.807e-24 | -8.807e-24 | 1 | pass |
| v5 | decapkapwr_12 | always | 0 | -6.183e-24 | 6.183e-24 | 1 | pass |
| v5 | bleeder_1 | SHORT=1 | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ff_n40C_1v56/utdrip_lpflow_ff_n40C_1v56.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 2.071 | 2.071 | -6.2e-08 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.4892 | 0.4892 | 1.198e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 10.35 | 10.35 | -1.23e-05 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.299 | 1.299 | -2.107e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -2.045e-06 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.754 | 0.754 | 2.446e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -6.072e-07 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.316 | 1.316 | -1.484e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.5417 | 0.5417 | 1.73e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.5196 | 0.5196 | 8.286e-09 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.631 | 2.631 | 2.754e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.7539 | 0.7539 | -1.007e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.002574 | 0.002574 | -2.413e-10 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 | -6.271e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 | -1.742e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 8.82 | 8.82 | -2.045e-06 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.289 | 1.289 | 4.017e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8972 | -3.376e-08 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.551 | 1.551 | -1.995e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 | 2.436e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 | 3.819e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 10.35 | -6.072e-07 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.7526 | 0.7526 | 1.928e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 1.413 | -1.167e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.413e-10 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.4892 | 0.4892 | 1.901e-08 | 0.02446 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.619e-07 | 0.1036 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.299 | 1.299 | -6.578e-07 | 0.06497 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.5183 | 0.5183 | -4.097e-08 | 0.02592 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1.035 | 1.035 | -3.39e-07 | 0.05177 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.05574 | 0.05575 | -6.719e-06 | 0.002787 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.1115 | 0.1114 | 2.084e-05 | 0.005572 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 0.5171 | 0.5171 | 1.496e-07 | 0.02586 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 0.5193 | 0.5193 | -1.515e-07 | 0.02596 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -4.798e-08 | 0.02453 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.024e-10 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.573e-10 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.395e-09 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.942e-09 | 0.001029 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.334e-08 | 0.02203 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.372e-07 | 0.05177 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.166e-07 | 0.1035 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.724e-07 | 0.207 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v0 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v0 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v0 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v0 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v0 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v0 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 2.11e-11 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -1.995e-07 | 0.07756 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.619e-07 | 0.1036 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.4892 | 0.4892 | 3.819e-08 | 0.02446 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | -2.897e-06 | 0.02709 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 0.754 | 0.754 | 1.061e-07 | 0.0377 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.5183 | 0.5183 | -3.061e-08 | 0.02592 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.035 | 1.035 | -3.244e-08 | 0.05177 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 4.143 | 4.143 | -4.778e-07 | 0.2071 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 8.285 | 8.285 | 4.467e-07 | 0.4143 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.5183 | 0.5183 | -4.911e-08 | 0.02592 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 1.003 | 1.003 | -7.36e-08 | 0.05016 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.006 | 1.006 | 4.744e-07 | 0.05028 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.498e-08 | 0.04584 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.594e-07 | 0.1551 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.531e-07 | 0.3102 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.573e-07 | 0.6205 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.333e-08 | 0.02203 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.156e-08 | 0.02598 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.442e-08 | 0.02611 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.333e-07 | 0.05222 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.935e-07 | 0.1044 | pass |
| v1 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v1 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v1 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v1 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v1 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v1 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.413e-10 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.436e-08 | 0.02713 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.01141 | 0.01141 | -8.462e-08 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.316 | 1.316 | -1.484e-07 | 0.0658 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.4924 | 0.4924 | 2.96e-08 | 0.02462 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.4988 | 0.4988 | -2.935e-08 | 0.02494 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1.085 | 1.085 | 9.295e-08 | 0.05426 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2.17 | 2.17 | 1.759e-07 | 0.1085 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.518 | 0.518 | 1.284e-07 | 0.0259 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 0.9765 | 0.9765 | -3.29e-08 | 0.04883 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -6.892e-08 | 0.02452 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.024e-10 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.573e-10 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.395e-09 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.942e-09 | 0.001029 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.334e-08 | 0.02203 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.372e-07 | 0.05177 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.166e-07 | 0.1035 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.724e-07 | 0.207 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v2 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v2 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v2 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v2 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v2 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v2 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 2.11e-11 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -1.995e-07 | 0.07756 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | 1.456e-06 | 0.02709 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.5196 | 0.5196 | 8.286e-09 | 0.02598 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.436e-08 | 0.02713 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2.089 | 2.089 | 1.94e-07 | 0.1044 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 0.7539 | 0.7539 | -1.053e-07 | 0.0377 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.4922 | 0.4922 | 7.742e-08 | 0.02461 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.4984 | 0.4984 | 6.591e-07 | 0.02492 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 5.171 | 5.171 | -1.081e-07 | 0.2585 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 10.34 | 10.34 | -5.476e-06 | 0.5171 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 0.9752 | 0.9752 | -1.488e-09 | 0.04876 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 1.004 | 1.004 | 3.776e-07 | 0.05022 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.4974 | 0.4974 | -6.712e-08 | 0.02487 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.498e-08 | 0.04584 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.594e-07 | 0.1551 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.531e-07 | 0.3102 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.573e-07 | 0.6205 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.333e-08 | 0.02203 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.156e-08 | 0.02598 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.442e-08 | 0.02611 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.333e-07 | 0.05222 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.935e-07 | 0.1044 | pass |
| v3 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v3 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v3 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v3 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v3 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v3 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.413e-10 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.619e-07 | 0.1036 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.01141 | 0.01141 | -8.462e-08 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | -2.897e-06 | 0.02709 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.289 | 1.289 | 5.606e-07 | 0.06445 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.605e-08 | 0.0448 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.032e-07 | 0.0745 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.689e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.437e-10 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.5183 | 0.5183 | -3.061e-08 | 0.02592 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.035 | 1.035 | -3.244e-08 | 0.05177 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 4.143 | 4.143 | -4.778e-07 | 0.2071 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 8.285 | 8.285 | 4.467e-07 | 0.4143 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.5183 | 0.5183 | -4.911e-08 | 0.02592 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 1.003 | 1.003 | -7.36e-08 | 0.05016 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.006 | 1.006 | 4.744e-07 | 0.05028 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.024e-10 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.573e-10 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.395e-09 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.942e-09 | 0.001029 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.334e-08 | 0.02203 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.372e-07 | 0.05177 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.166e-07 | 0.1035 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.724e-07 | 0.207 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v4 | clkbufkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v4 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v4 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v4 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v4 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v4 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 2.11e-11 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -1.995e-07 | 0.07756 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.436e-08 | 0.02713 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.4892 | 0.4892 | 3.819e-08 | 0.02446 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 8.278 | 8.278 | -3.252e-07 | 0.4139 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 0.7526 | 0.7526 | 4.048e-08 | 0.03763 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.765e-08 | 0.0448 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.825e-08 | 0.04496 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.304e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.4924 | 0.4924 | 2.96e-08 | 0.02462 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.4988 | 0.4988 | -2.935e-08 | 0.02494 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1.085 | 1.085 | 9.295e-08 | 0.05426 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2.17 | 2.17 | 1.759e-07 | 0.1085 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.518 | 0.518 | 1.284e-07 | 0.0259 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 0.9765 | 0.9765 | -3.29e-08 | 0.04883 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -6.892e-08 | 0.02452 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.498e-08 | 0.04584 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.594e-07 | 0.1551 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.531e-07 | 0.3102 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.573e-07 | 0.6205 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.333e-08 | 0.02203 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.156e-08 | 0.02598 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.442e-08 | 0.02611 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.333e-07 | 0.05222 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.935e-07 | 0.1044 | pass |
| v5 | clkbufkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | KAPWR | 0 | -1.49e-24 | 1.49e-24 | 0.001 | pass |
| v5 | decapkapwr_3 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_3 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | KAPWR | 0 | 1.171e-25 | -1.171e-25 | 0.001 | pass |
| v5 | decapkapwr_4 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_4 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | KAPWR | 0 | -1.042e-25 | 1.042e-25 | 0.001 | pass |
| v5 | decapkapwr_6 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_6 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | KAPWR | 0 | 4.671e-25 | -4.671e-25 | 0.001 | pass |
| v5 | decapkapwr_8 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_8 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | KAPWR | 0 | 5.396e-26 | -5.396e-26 | 0.001 | pass |
| v5 | decapkapwr_12 | always | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | decapkapwr_12 | always | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.7899 | 4.922e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.41e-10 | 0.0001287 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.4892 | 0.4892 | 3.48e-08 | 0.02446 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.62e-07 | 0.1036 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.299 | 1.299 | 2.2e-07 | 0.06497 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.5183 | 0.5183 | -4.1e-08 | 0.02592 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1.035 | 1.035 | -3.39e-07 | 0.05177 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.05574 | 0.05574 | -6.6e-10 | 0.002787 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.1115 | 0.1115 | -2.41e-08 | 0.005573 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 0.5171 | 0.5171 | -3.79e-08 | 0.02586 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 0.5193 | 0.5193 | -8.6e-09 | 0.02596 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -4.8e-08 | 0.02453 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.02e-10 | 6.434e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.57e-10 | 0.0002574 | pass |
| v0 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.39e-09 | 0.0005147 | pass |
| v0 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.94e-09 | 0.001029 | pass |
| v0 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v0 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.37e-07 | 0.05177 | pass |
| v0 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.17e-07 | 0.1035 | pass |
| v0 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.72e-07 | 0.207 | pass |
| v0 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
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
| v0 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 1.42e-11 | 0.001 | pass |
| v0 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -2e-07 | 0.07756 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.36e-07 | 0.1036 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.4892 | 0.4892 | 3.82e-08 | 0.02446 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | 4.85e-08 | 0.02709 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 0.754 | 0.754 | -3.33e-08 | 0.0377 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.5183 | 0.5183 | -2.97e-08 | 0.02592 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.035 | 1.035 | -2.5e-08 | 0.05177 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 4.143 | 4.143 | -4.78e-07 | 0.2071 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 8.285 | 8.285 | 1.4e-08 | 0.4143 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.5183 | 0.5183 | -4.91e-08 | 0.02592 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 1.003 | 1.003 | -6e-08 | 0.05016 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.006 | 1.006 | 4.74e-07 | 0.05028 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.5e-08 | 0.04584 | pass |
| v1 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.59e-07 | 0.1551 | pass |
| v1 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.53e-07 | 0.3102 | pass |
| v1 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.6e-07 | 0.6205 | pass |
| v1 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v1 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.16e-08 | 0.02598 | pass |
| v1 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.44e-08 | 0.02611 | pass |
| v1 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.33e-07 | 0.05222 | pass |
| v1 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.93e-07 | 0.1044 | pass |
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
| v1 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.79 | 4.922e+06 | pass |
| v1 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.41e-10 | 0.0001287 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.44e-08 | 0.02713 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.01141 | 0.01141 | -1.37e-09 | 0.0005703 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.316 | 1.316 | -1.48e-07 | 0.0658 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.4924 | 0.4924 | 2.96e-08 | 0.02462 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.4988 | 0.4988 | -2.93e-08 | 0.02494 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1.085 | 1.085 | 9.3e-08 | 0.05426 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2.17 | 2.17 | 1.76e-07 | 0.1085 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.518 | 0.518 | 2.1e-09 | 0.0259 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 0.9765 | 0.9765 | -3.29e-08 | 0.04883 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -6.85e-08 | 0.02452 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.02e-10 | 6.434e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.57e-10 | 0.0002574 | pass |
| v2 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.39e-09 | 0.0005147 | pass |
| v2 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.94e-09 | 0.001029 | pass |
| v2 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v2 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.37e-07 | 0.05177 | pass |
| v2 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.17e-07 | 0.1035 | pass |
| v2 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.72e-07 | 0.207 | pass |
| v2 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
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
| v2 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 1.42e-11 | 0.001 | pass |
| v2 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -2e-07 | 0.07756 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | 4.5e-09 | 0.02709 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.5196 | 0.5196 | 8.3e-09 | 0.02598 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.44e-08 | 0.02713 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2.089 | 2.089 | 1.94e-07 | 0.1044 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 0.7539 | 0.7539 | -7.25e-08 | 0.0377 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.4922 | 0.4922 | 3.39e-08 | 0.02461 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 0.4984 | 0.4984 | 3.06e-08 | 0.02492 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 5.171 | 5.171 | -1.08e-07 | 0.2585 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 10.34 | 10.34 | -5.48e-06 | 0.5171 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 0.9752 | 0.9752 | -1.5e-09 | 0.04876 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 1.004 | 1.004 | 3.78e-07 | 0.05022 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.4974 | 0.4974 | -9.2e-09 | 0.02487 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.5e-08 | 0.04584 | pass |
| v3 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.59e-07 | 0.1551 | pass |
| v3 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.53e-07 | 0.3102 | pass |
| v3 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.6e-07 | 0.6205 | pass |
| v3 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v3 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.16e-08 | 0.02598 | pass |
| v3 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.44e-08 | 0.02611 | pass |
| v3 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.33e-07 | 0.05222 | pass |
| v3 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.93e-07 | 0.1044 | pass |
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
| v3 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.79 | 4.922e+06 | pass |
| v3 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 0.002574 | -2.41e-10 | 0.0001287 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.071 | 2.071 | -3.36e-07 | 0.1036 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.01141 | 0.01141 | -1.37e-09 | 0.0005703 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.5417 | 0.5417 | 4.85e-08 | 0.02709 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.289 | 1.289 | 3.84e-07 | 0.06445 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.8959 | 0.8959 | -5.6e-08 | 0.0448 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.49 | 1.49 | -2.03e-07 | 0.0745 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.524 | 2.524 | 4.69e-07 | 0.1262 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 0.001287 | 0.001287 | 2.44e-10 | 6.434e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.5183 | 0.5183 | -2.97e-08 | 0.02592 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.035 | 1.035 | -2.5e-08 | 0.05177 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_2 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 4.143 | 4.143 | -4.78e-07 | 0.2071 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_8 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 8.285 | 8.285 | 1.4e-08 | 0.4143 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.5183 | 0.5183 | -4.91e-08 | 0.02592 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 1.003 | 1.003 | -6e-08 | 0.05016 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso0p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 1.006 | 1.006 | 4.74e-07 | 0.05028 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 0.001287 | -4.02e-10 | 6.434e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 0.005147 | 3.57e-10 | 0.0002574 | pass |
| v4 | clkinvkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 0.01029 | 2.39e-09 | 0.0005147 | pass |
| v4 | clkinvkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 0.02059 | -4.94e-09 | 0.001029 | pass |
| v4 | clkinvkapwr_16 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_16 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v4 | clkbufkapwr_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 1.035 | -3.37e-07 | 0.05177 | pass |
| v4 | clkbufkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | KAPWR | 2.07 | 2.07 | 1.17e-07 | 0.1035 | pass |
| v4 | clkbufkapwr_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 4.139 | 2.72e-07 | 0.207 | pass |
| v4 | clkbufkapwr_8 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_8 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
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
| v4 | bleeder_1 | SHORT=0 | VPWR | 0.0001197 | 0.0001197 | 1.42e-11 | 0.001 | pass |
| v4 | bleeder_1 | SHORT=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | bleeder_1 | SHORT=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 1.551 | -2e-07 | 0.07756 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.5426 | 0.5426 | 2.44e-08 | 0.02713 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.4892 | 0.4892 | 3.82e-08 | 0.02446 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 2.071 | 2.071 | -6.2e-08 | 0.1036 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 8.278 | 8.278 | -3.25e-07 | 0.4139 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 0.7526 | 0.7526 | -5.5e-09 | 0.03763 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.8959 | 0.8959 | -5.77e-08 | 0.0448 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.8991 | 0.8991 | -1.83e-08 | 0.04496 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9055 | 0.9055 | -2.5e-08 | 0.04528 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.5171 | 0.5171 | -6.3e-08 | 0.02585 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.4924 | 0.4924 | 2.96e-08 | 0.02462 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 0.4988 | 0.4988 | -2.93e-08 | 0.02494 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_2 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1.085 | 1.085 | 9.3e-08 | 0.05426 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_8 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2.17 | 2.17 | 1.76e-07 | 0.1085 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.518 | 0.518 | 2.1e-09 | 0.0259 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 0.9765 | 0.9765 | -3.29e-08 | 0.04883 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso0p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.4905 | 0.4905 | -6.85e-08 | 0.02452 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 0.9168 | -5.5e-08 | 0.04584 | pass |
| v5 | clkinvkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 3.102 | -3.59e-07 | 0.1551 | pass |
| v5 | clkinvkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 6.205 | 1.53e-07 | 0.3102 | pass |
| v5 | clkinvkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 12.41 | 2.6e-07 | 0.6205 | pass |
| v5 | clkinvkapwr_16 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_16 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 0.4406 | 2.33e-08 | 0.02203 | pass |
| v5 | clkbufkapwr_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 0.5196 | 1.16e-08 | 0.02598 | pass |
| v5 | clkbufkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 0.5222 | -2.44e-08 | 0.02611 | pass |
| v5 | clkbufkapwr_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 1.044 | -3.33e-07 | 0.05222 | pass |
| v5 | clkbufkapwr_8 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_8 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 2.089 | 1.93e-07 | 0.1044 | pass |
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
| v5 | bleeder_1 | SHORT=1 | VPWR | 9.843e+07 | 9.843e+07 | 0.79 | 4.922e+06 | pass |
| v5 | bleeder_1 | SHORT=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | bleeder_1 | SHORT=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v1 isobufsrc_8 (A=0 SLEEP=1) total against the reference: STA 4.143 pW, SPICE 4.143 pW, error -5.432e-05 pW against 1 pW.
- Unmodified library: v1 isobufsrc_8 (A=0 SLEEP=1) unmodified against the reference: STA 4.143 pW, SPICE 4.143 pW, error -5.432e-05 pW against 1 pW.
- Written library: v0 isobufsrckapwr_16 (A=0 SLEEP=1) written against the reference: STA 10.35 pW, SPICE 10.35 pW, error -1.23e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.1115 pW, SPICE 0.1114 pW, error 2.084e-05 pW against 0.005572 pW.
- View against the states' booking: v3 isobufsrc_16 (A=1 SLEEP=1) VPWR against the states' booking: STA 10.34 pW, SPICE 10.34 pW, error -5.48e-06 pW against 0.5171 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_bleeder_1 SHORT=0: 0.0001197 pW
- lpflow_clkbufkapwr_1 A=0: 0.4406 pW
- lpflow_clkbufkapwr_1 A=1: 0.4406 pW
- lpflow_clkbufkapwr_2 A=1: 0.5196 pW
- lpflow_clkbufkapwr_4 A=1: 0.5222 pW
- lpflow_clkinvkapwr_1 A=0: 0.001287 pW
- lpflow_clkinvkapwr_1 A=1: 0.9168 pW
- lpflow_clkinvkapwr_16 A=0: 0.02059 pW
- lpflow_clkinvkapwr_2 A=0: 0.002574 pW
- lpflow_clkinvkapwr_4 A=0: 0.005147 pW
- lpflow_clkinvkapwr_8 A=0: 0.01029 pW
- lpflow_decapkapwr_12 always: -6.183e-24 pW
- lpflow_decapkapwr_3 always: -7.232e-24 pW
- lpflow_decapkapwr_4 always: 5.29e-18 pW
- lpflow_decapkapwr_6 always: 1.869e-20 pW
- lpflow_decapkapwr_8 always: 8.807e-24 pW
- lpflow_inputiso0n_1 A=0 SLEEP_B=0: 0.5171 pW
- lpflow_inputiso0n_1 A=0 SLEEP_B=1: 0.5183 pW
- lpflow_inputiso0n_1 A=1 SLEEP_B=0: 0.518 pW
- lpflow_inputiso0n_1 A=1 SLEEP_B=1: 0.9752 pW
- lpflow_inputiso0p_1 A=0 SLEEP=0: 0.5193 pW
- lpflow_inputiso0p_1 A=1 SLEEP=0: 0.9765 pW
- lpflow_inputiso1n_1 A=0 SLEEP_B=0: 0.4905 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=0: 0.4905 pW
- lpflow_inputiso1n_1 A=1 SLEEP_B=1: 0.4974 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.5196 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.01141 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.4892 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.4892 pW
- lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=1: 0.754 pW
- lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1: 0.7539 pW
- lpflow_inputisolatch_1 D=1 SLEEP_B=1 Q=1: 0.7526 pW
- lpflow_isobufsrc_1 A=0 SLEEP=0: 0.5183 pW
- lpflow_isobufsrc_1 A=0 SLEEP=1: 0.5183 pW
- lpflow_isobufsrc_1 A=1 SLEEP=0: 0.4924 pW
- lpflow_isobufsrc_1 A=1 SLEEP=1: 0.4922 pW
- lpflow_isobufsrc_16 A=0 SLEEP=0: 0.1114 pW
- lpflow_isobufsrc_2 A=1 SLEEP=0: 0.4988 pW
- lpflow_isobufsrc_2 A=1 SLEEP=1: 0.4984 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.5426 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.5417 pW
- lpflow_isobufsrc_8 A=0 SLEEP=0: 0.05574 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.8972 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.8972 pW
