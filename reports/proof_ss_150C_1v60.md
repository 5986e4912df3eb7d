# Proof at ss_150C_1v60, model extrapolation

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hot_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hot_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_150C_1v60/char.lib |
| VPWR | build/proof/ss_150C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_150C_1v60/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_150C_1v60/view_LOWLVPWR.lib |
| written named | build/lib/ss_150C_1v60/utdrip_lpflow_ss_150C_1v60.lib |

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

22 of the 22 states walked converged and held every output at its level, in one session for each of the 6 cells.
The largest difference between the device bulk currents and I(VPB) was -6.93e-21 A (I(VPB) 1.956e-10 A), and between the supply side and the ground side -5.73e-06 pW (ground side 662.1 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 191.2 | 191.2 | 1.112e-05 | 9.562 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1102 | 1102 | -0.0001442 | 55.08 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 540.7 | 540.7 | 1.772e-05 | 27.03 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.398e-05 | 34.61 | pass |
| v1 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 488.7 | 488.7 | -3.31e-06 | 24.44 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -3.444e-05 | 38.81 | pass |
| v2 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -0.0001274 | 56.15 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 541.2 | 541.2 | -1.743e-05 | 27.06 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.398e-05 | 34.61 | pass |
| v3 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 662.1 | 662.1 | -5.359e-06 | 33.1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 198.3 | 198.3 | 4.425e-06 | 9.913 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 1231 | 1231 | 1.641e-06 | 61.56 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 488.6 | 488.6 | -6.811e-05 | 24.43 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -3.444e-05 | 38.81 | pass |
| v4 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 549.6 | 549.6 | 5.326e-06 | 27.48 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.398e-05 | 34.61 | pass |
| v5 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -0.0001274 | 56.15 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 516 | 516 | -5.086e-05 | 25.8 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -3.444e-05 | 38.81 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 191.2 | 191.2 | 1.112e-05 | 9.562 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1102 | 1102 | -0.0001162 | 55.08 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 540.7 | 540.7 | 1.772e-05 | 27.03 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v1 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 488.7 | 488.7 | -3.31e-06 | 24.44 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |
| v2 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -7.243e-05 | 56.15 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 541.2 | 541.2 | -1.743e-05 | 27.06 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v3 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 662.1 | 662.1 | -5.359e-06 | 33.1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 198.3 | 198.3 | 4.425e-06 | 9.913 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 1231 | 1231 | 6.406e-07 | 61.56 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 488.6 | 488.6 | -6.811e-05 | 24.43 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |
| v4 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 549.6 | 549.6 | 5.326e-06 | 27.48 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v5 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -7.243e-05 | 56.15 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 516 | 516 | -5.086e-05 | 25.8 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ss_150C_1v60/utdrip_lpflow_ss_150C_1v60.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 191.2 | 191.2 | 1.112e-05 | 9.562 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1102 | 1102 | -0.0001162 | 55.08 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 540.7 | 540.7 | 1.772e-05 | 27.03 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v1 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 488.7 | 488.7 | -3.31e-06 | 24.44 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |
| v2 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -7.243e-05 | 56.15 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 541.2 | 541.2 | -1.743e-05 | 27.06 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v3 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 662.1 | 662.1 | -5.359e-06 | 33.1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 198.3 | 198.3 | 4.425e-06 | 9.913 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 1231 | 1231 | 6.406e-07 | 61.56 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 488.6 | 488.6 | -6.811e-05 | 24.43 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |
| v4 | clkinvkapwr_2 | A=0 | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 278 | 278 | -6.948e-05 | 13.9 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 222 | 222 | -1.167e-05 | 11.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 1486 | 1.321e-07 | 74.29 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 549.6 | 549.6 | 5.326e-06 | 27.48 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 692.2 | 3.448e-05 | 34.61 | pass |
| v5 | clkinvkapwr_2 | A=1 | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 1123 | -7.243e-05 | 56.15 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 516 | 516 | -5.086e-05 | 25.8 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 776.1 | -6.144e-05 | 38.81 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 191.2 | 191.2 | 1.118e-05 | 9.562 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.409e-05 | 13.9 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 823.7 | 823.7 | -7.936e-05 | 41.18 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 540.7 | 540.7 | 1.793e-05 | 27.03 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.225e-05 | 31.57 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.722e-06 | 3.043 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.398e-05 | 13.9 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | -4.145e-07 | 33.1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 823.7 | 823.7 | 8.469e-08 | 41.18 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 488.7 | 488.7 | -3.584e-06 | 24.44 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.021e-05 | 31.73 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.466e-05 | 7.078 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 222 | 222 | -1.165e-05 | 11.1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 823.7 | 823.7 | -8.649e-05 | 41.18 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 541.2 | 541.2 | -1.742e-05 | 27.06 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.225e-05 | 31.57 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.722e-06 | 3.043 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | 3.713e-07 | 33.1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 198.3 | 198.3 | 4.424e-06 | 9.913 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 568.5 | 568.5 | 4.706e-05 | 28.42 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 488.6 | 488.6 | -6.83e-05 | 24.43 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.021e-05 | 31.73 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.466e-05 | 7.078 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.398e-05 | 13.9 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 222 | 222 | -1.165e-05 | 11.1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | -4.145e-07 | 33.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 823.7 | 823.7 | 8.469e-08 | 41.18 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 549.6 | 549.6 | 5.45e-06 | 27.48 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.225e-05 | 31.57 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.722e-06 | 3.043 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.347e-05 | 11.54 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.542e-05 | 33.14 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 191.5 | 191.5 | 3.66e-06 | 9.576 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.094e-05 | 14.96 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 823.7 | 823.7 | -8.649e-05 | 41.18 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 516 | 516 | -5.04e-05 | 25.8 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.021e-05 | 31.73 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.466e-05 | 7.078 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.09e-05 | 14.96 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 191.2 | 191.2 | 1.12e-05 | 9.562 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.4e-05 | 13.9 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 823.7 | 823.7 | -7.94e-05 | 41.18 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 540.7 | 540.7 | 1.75e-05 | 27.03 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.23e-05 | 31.57 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.72e-06 | 3.043 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.35e-05 | 11.54 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.4e-05 | 13.9 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 191.5 | 191.5 | 3.7e-06 | 9.576 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | -5e-07 | 33.1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 823.7 | 823.7 | 1e-07 | 41.18 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 488.7 | 488.7 | -3.6e-06 | 24.44 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.02e-05 | 31.73 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.47e-05 | 7.078 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.54e-05 | 33.14 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 222 | 222 | -1.17e-05 | 11.1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.09e-05 | 14.96 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 823.7 | 823.7 | -8.65e-05 | 41.18 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 541.2 | 541.2 | -1.74e-05 | 27.06 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.23e-05 | 31.57 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.72e-06 | 3.043 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.35e-05 | 11.54 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | -5e-07 | 33.1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 198.3 | 198.3 | 4.4e-06 | 9.913 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.54e-05 | 33.14 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 568.5 | 568.5 | 4.71e-05 | 28.42 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 488.6 | 488.6 | -6.83e-05 | 24.43 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.02e-05 | 31.73 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.47e-05 | 7.078 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 48.34 | 48.34 | 1.75e-06 | 2.417 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 278 | 278 | -6.4e-05 | 13.9 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 222 | 222 | -1.17e-05 | 11.1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 662.1 | 662.1 | -5e-07 | 33.1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 823.7 | 823.7 | 1e-07 | 41.18 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 549.6 | 549.6 | 5.3e-06 | 27.48 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 631.3 | 631.3 | 3.23e-05 | 31.57 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 60.85 | 60.85 | 1.72e-06 | 3.043 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 230.9 | 230.9 | 1.35e-05 | 11.54 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 662.8 | 662.8 | -4.54e-05 | 33.14 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 191.5 | 191.5 | 3.7e-06 | 9.576 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 299.2 | 299.2 | -4.09e-05 | 14.96 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 823.7 | 823.7 | -8.65e-05 | 41.18 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 516 | 516 | -5.04e-05 | 25.8 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 634.6 | 634.6 | 1.02e-05 | 31.73 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 141.6 | 141.6 | -4.47e-05 | 7.078 | pass |

## Worst cases

- Instance: v1 isobufsrc_4 (A=0 SLEEP=1) total against the reference: STA 278 pW, SPICE 278 pW, error -6.948e-05 pW against 13.9 pW.
- Unmodified library: v1 isobufsrc_4 (A=0 SLEEP=1) unmodified against the reference: STA 278 pW, SPICE 278 pW, error -6.948e-05 pW against 13.9 pW.
- Written library: v1 isobufsrc_4 (A=0 SLEEP=1) written against the reference: STA 278 pW, SPICE 278 pW, error -6.948e-05 pW against 13.9 pW.
- View against the reference: v1 lsbuf_lh_isowell_tap_1 (A=1) LOWLVPWR against the reference: STA 141.6 pW, SPICE 141.6 pW, error -4.466e-05 pW against 7.078 pW.
- View against the states' booking: v1 lsbuf_lh_isowell_tap_1 (A=1) LOWLVPWR against the states' booking: STA 141.6 pW, SPICE 141.6 pW, error -4.47e-05 pW against 7.078 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none
