# Proof at tt_150C_1v80, model extrapolation

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hot_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hot_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/tt_150C_1v80/char.lib |
| VPWR | build/proof/tt_150C_1v80/view_VPWR.lib |
| KAPWR | build/proof/tt_150C_1v80/view_KAPWR.lib |
| LOWLVPWR | build/proof/tt_150C_1v80/view_LOWLVPWR.lib |
| written named | build/lib/tt_150C_1v80/utdrip_lpflow_tt_150C_1v80.lib |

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
The largest difference between the device bulk currents and I(VPB) was 3.66e-19 A (I(VPB) 5.899e-10 A), and between the supply side and the ground side -0.0002 pW (ground side 7015 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 315.8 | 315.8 | -4.159e-05 | 15.79 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 5913 | 5913 | -0.0008477 | 295.6 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1408 | 1408 | -0.0001859 | 70.42 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0003898 | 83.54 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0001999 | 350.8 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1026 | 1026 | -0.000528 | 51.32 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0002119 | 98.79 | pass |
| v2 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1442 | 1442 | -0.0002021 | 72.08 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0003898 | 83.54 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1798 | 1798 | -1.999e-06 | 89.92 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 571.8 | 571.8 | -6.394e-05 | 28.59 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3983 | 3983 | 0.0002162 | 199.2 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1007 | 1007 | -0.0002873 | 50.33 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0002119 | 98.79 | pass |
| v4 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0001999 | 350.8 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1408 | 1408 | -0.0001402 | 70.41 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0003898 | 83.54 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1148 | 1148 | 0.0001739 | 57.41 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0002119 | 98.79 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 315.8 | 315.8 | -4.159e-05 | 15.79 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 5913 | 5913 | -0.0008427 | 295.6 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1408 | 1408 | -0.0001859 | 70.42 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0004199 | 350.8 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1026 | 1026 | -0.000528 | 51.32 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |
| v2 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1442 | 1442 | -0.0002021 | 72.08 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1798 | 1798 | -1.999e-06 | 89.92 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 571.8 | 571.8 | -6.394e-05 | 28.59 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3983 | 3983 | 0.0003262 | 199.2 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1007 | 1007 | -0.0002873 | 50.33 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |
| v4 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0004199 | 350.8 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1408 | 1408 | -0.0001402 | 70.41 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1148 | 1148 | 0.0001739 | 57.41 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/tt_150C_1v80/utdrip_lpflow_tt_150C_1v80.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 315.8 | 315.8 | -4.159e-05 | 15.79 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 5913 | 5913 | -0.0008427 | 295.6 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1408 | 1408 | -0.0001859 | 70.42 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0004199 | 350.8 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1026 | 1026 | -0.000528 | 51.32 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |
| v2 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1442 | 1442 | -0.0002021 | 72.08 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1798 | 1798 | -1.999e-06 | 89.92 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 571.8 | 571.8 | -6.394e-05 | 28.59 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3983 | 3983 | 0.0003262 | 199.2 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1007 | 1007 | -0.0002873 | 50.33 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |
| v4 | clkinvkapwr_2 | A=0 | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 696 | 696 | -9.94e-06 | 34.8 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 | -1.793e-05 | 18.53 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 7015 | -0.0004199 | 350.8 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1408 | 1408 | -0.0001402 | 70.41 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1671 | -0.0004198 | 83.54 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 6652 | -0.0001478 | 332.6 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1148 | 1148 | 0.0001739 | 57.41 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1976 | -0.0001559 | 98.79 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 315.8 | 315.8 | -4.117e-05 | 15.79 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.903e-06 | 34.8 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 5217 | 5217 | -0.0008375 | 260.8 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1408 | 1408 | -0.0001846 | 70.42 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.0004182 | 77.81 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.838e-05 | 5.726 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.904e-06 | 34.8 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | 0.0001852 | 89.92 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 5217 | 5217 | -0.0001858 | 260.8 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1026 | 1026 | -0.0005281 | 51.32 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.0002045 | 78 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.439e-06 | 20.79 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 370.7 | 370.7 | -1.817e-05 | 18.53 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 5217 | 5217 | -3.147e-05 | 260.8 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1442 | 1442 | -0.0002021 | 72.08 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.0004182 | 77.81 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.838e-05 | 5.726 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | -1.912e-06 | 89.92 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 571.8 | 571.8 | -6.394e-05 | 28.59 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2403 | 2403 | -0.0001331 | 120.2 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1007 | 1007 | -0.0002873 | 50.33 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.0002045 | 78 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.439e-06 | 20.79 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.753e-06 | 7.326 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.904e-06 | 34.8 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 370.7 | 370.7 | -1.817e-05 | 18.53 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | 0.0001852 | 89.92 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 5217 | 5217 | -0.0001858 | 260.8 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1408 | 1408 | -0.0001396 | 70.41 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.0004182 | 77.81 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.838e-05 | 5.726 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.0005359 | 51.48 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.0003493 | 79.01 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 347.5 | 347.5 | -4.892e-05 | 17.38 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.0001163 | 71.77 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 5217 | 5217 | -3.147e-05 | 260.8 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1148 | 1148 | 0.0001745 | 57.41 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.0002045 | 78 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.439e-06 | 20.79 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.8e-06 | 7.326 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.000116 | 71.77 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 315.8 | 315.8 | -4.12e-05 | 15.79 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.9e-06 | 34.8 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 5217 | 5217 | -0.000838 | 260.8 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1408 | 1408 | -0.000184 | 70.42 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.000418 | 77.81 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.84e-05 | 5.726 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.000536 | 51.48 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.9e-06 | 34.8 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 347.5 | 347.5 | -4.89e-05 | 17.38 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | -9e-06 | 89.92 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 5217 | 5217 | -0.000186 | 260.8 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1026 | 1026 | -0.000528 | 51.32 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.000204 | 78 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.4e-06 | 20.79 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.8e-06 | 7.326 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.000349 | 79.01 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 370.7 | 370.7 | -1.82e-05 | 18.53 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.000116 | 71.77 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 5217 | 5217 | -3.1e-05 | 260.8 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1442 | 1442 | -0.000202 | 72.08 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.000418 | 77.81 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.84e-05 | 5.726 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.000536 | 51.48 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | -8e-06 | 89.92 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 571.8 | 571.8 | -6.39e-05 | 28.59 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.000349 | 79.01 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2403 | 2403 | -0.000133 | 120.2 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1007 | 1007 | -0.000287 | 50.33 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.000204 | 78 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.4e-06 | 20.79 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 146.5 | 146.5 | 1.8e-06 | 7.326 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 696 | 696 | 7.9e-06 | 34.8 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 370.7 | 370.7 | -1.82e-05 | 18.53 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1798 | 1798 | -9e-06 | 89.92 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 5217 | 5217 | -0.000186 | 260.8 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1408 | 1408 | -0.00014 | 70.41 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1556 | 1556 | -0.000418 | 77.81 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 114.5 | 114.5 | 2.84e-05 | 5.726 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1030 | 1030 | -0.000536 | 51.48 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1580 | 1580 | 0.000349 | 79.01 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 347.5 | 347.5 | -4.89e-05 | 17.38 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1435 | 1435 | -0.000116 | 71.77 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 5217 | 5217 | -3.1e-05 | 260.8 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1148 | 1148 | 0.000175 | 57.41 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1560 | 1560 | -0.000204 | 78 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 415.9 | 415.9 | -7.4e-06 | 20.79 | pass |

## Worst cases

- Instance: v1 clkinvkapwr_2 (A=1) total against the reference: STA 1030 pW, SPICE 1030 pW, error -0.0005359 pW against 51.48 pW.
- Unmodified library: v1 clkinvkapwr_2 (A=1) unmodified against the reference: STA 1030 pW, SPICE 1030 pW, error -0.0005359 pW against 51.48 pW.
- Written library: v1 clkinvkapwr_2 (A=1) written against the reference: STA 1030 pW, SPICE 1030 pW, error -0.0005359 pW against 51.48 pW.
- View against the reference: v1 clkinvkapwr_2 (A=1) KAPWR against the reference: STA 1030 pW, SPICE 1030 pW, error -0.0005359 pW against 51.48 pW.
- View against the states' booking: v1 clkinvkapwr_2 (A=1) KAPWR against the states' booking: STA 1030 pW, SPICE 1030 pW, error -0.000536 pW against 51.48 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none
