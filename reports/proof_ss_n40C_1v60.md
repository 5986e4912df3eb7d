# Proof at ss_n40C_1v60

Run: `utdrip proof, 2026-12-20 17:33 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. The reference is a separate ngspice session for each cell of each vector, built by the proof from the same netlist and build/extracted, with node 0 at ground and one source per pin. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views must meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ss_n40C_1v60/char.lib |
| VPWR | build/proof/ss_n40C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v60/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v60/view_LOWLVPWR.lib |
| VPWRIN | build/proof/ss_n40C_1v60/view_VPWRIN.lib |

## Reference

| setting | value |
| --- | ---: |
| reltol | 0.0001 |
| vntol | 1e-06 |
| abstol | 1e-17 |
| itl1 | 500 |
| itl2 | 2000 |
| hold_ohms | 1000 |
| release_steps | 16 |
| output_pct | 10 |
| kcl_pct | 0.5 |
| kcl_floor_A | 5e-16 |
| gmin | 1e-18 |

72 of 72 sessions converged and held every output at its level.
The largest difference between the device bulk currents and I(VPB) was -4.06e-15 A (I(VPB) 4.367e-12 A), and between the supply side and the ground side 0.00709 pW (ground side 6.98 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -4.46e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -1.74e-06 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.117e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -2.666e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | 0.000678 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.637e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 5.374e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.207 | 0.0006804 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.236e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -2.54e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 1.104e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.971e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -2.666e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 5.374e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | 0.000678 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -8.395e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -4.266e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -2.956e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.207 | 0.0006804 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -1.53e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -4.707e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -9.335e-08 | 1 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, held to the same instance bound. It covers every cell whose supply pins are all primary_power, because OpenSTA keeps all their groups (inputiso1p_1, inputisolatch_1, isobufsrc_4, lsbuf_lh_hl_isowell_tap_1, lsbuf_lh_hl_isowell_tap_2, lsbuf_lh_hl_isowell_tap_4, lsbuf_lh_isowell_4, lsbuf_lh_isowell_tap_1, lsbuf_lh_isowell_tap_2 and lsbuf_lh_isowell_tap_4). It can't cover clkinvkapwr_2 and isobufsrckapwr_16, whose backup_power groups OpenSTA drops, so those are held through the rail views alone.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -4.46e-08 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.117e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -2.666e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.637e-06 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 5.374e-08 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -5.236e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -2.54e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -1.971e-06 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -2.666e-06 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 5.374e-08 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -8.395e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -6.262e-08 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | -3.728e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | -3.518e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -1.53e-06 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.721e-07 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | -7.407e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | -1.183e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.551e-06 | 1.713e-07 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | 1.643e-05 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | 8.046e-06 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | 4.872e-06 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | 6.816e-05 | 0.3283 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | 1.18e-06 | 0.07389 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.365e-07 | 0.06156 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | 6.26e-06 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | 4.277e-06 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 9.543e-06 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | 6.816e-05 | 0.3283 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -9.665e-06 | 0.08041 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | 4.405e-05 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.551e-06 | 1.713e-07 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.411 | 7.736e-05 | 0.02055 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001362 | 5.588e-06 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | 2.476e-05 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | 7.094e-05 | 0.3283 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | 3.484e-06 | 0.07389 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.365e-07 | 0.06156 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 6.49e-06 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | 1.531e-06 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.411 | 6.21e-05 | 0.02055 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | -0.0002191 | 0.08209 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -6.376e-06 | 0.08041 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | 4.405e-05 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.551e-06 | 1.713e-07 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | 6.26e-06 | 0.08208 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001362 | 5.588e-06 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 9.543e-06 | 0.02071 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | 6.816e-05 | 0.3283 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.478 | 1.478 | 1.025e-06 | 0.07389 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | 6.143e-06 | 0.04853 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | 1e-05 | 0.06531 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | 1.571e-05 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 3.886e-05 | -3.598e-05 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.365e-07 | 0.06156 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.411 | 7.736e-05 | 0.02055 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | 4.277e-06 | 0.04748 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | 2.476e-05 | 0.08208 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | 7.094e-05 | 0.3283 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.608 | 1.608 | 3.05e-06 | 0.08039 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9705 | 1.863e-05 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | 1.191e-05 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | 3.433e-05 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | 4.405e-05 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.922e-05 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 0.001 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | -5.05e-08 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.51e-07 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | 2.2e-07 | 0.07389 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.41e-07 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -1.4e-08 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -1.83e-07 | 0.08041 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v1 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -1.39e-10 | 6.84e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | -2.4e-08 | 0.07389 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 1.05e-08 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -3.91e-08 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | 1.36e-07 | 0.08208 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -4.43e-07 | 0.08041 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v3 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.29e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.41e-07 | 0.08208 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -1.39e-10 | 6.84e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -1.4e-08 | 0.02071 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.478 | 1.478 | 3.65e-07 | 0.07389 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | VPWRIN | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWR | 1.306 | 1.306 | -4.27e-07 | 0.06531 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWR | 2.127 | 2.127 | -2.96e-07 | 0.1064 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.63e-13 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_4 | A=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.73e-07 | 0.06156 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.58e-08 | 0.02056 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.27e-07 | 0.08208 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.72e-07 | 0.3283 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.608 | 1.608 | -7.8e-08 | 0.08039 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | VPWRIN | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWR | 0.9706 | 0.9706 | -1.39e-08 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWR | 0.9708 | 0.9708 | -6.02e-08 | 0.04854 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.32e-08 | 0.02052 | pass |
| v5 | lsbuf_lh_isowell_4 | A=1 | VPWRIN | 0 | 0 | 0 | 1e-05 | pass |

## Worst cases

- Instance: v2 isobufsrckapwr_16 (A=0 SLEEP=0) total against the reference: STA 8.208 pW, SPICE 8.207 pW, error 0.0006804 pW against 1 pW.
- Unmodified library: v1 isobufsrc_4 (A=0 SLEEP=1) unmodified against the reference: STA 1.642 pW, SPICE 1.642 pW, error -2.666e-06 pW against 1 pW.
- View against the reference: v0 lsbuf_lh_isowell_tap_1 (A=0) LOWLVPWR against the reference: STA 2.876e-06 pW, SPICE 3.886e-05 pW, error -3.598e-05 pW against 0.001 pW.
- View against the states' booking: v1 clkinvkapwr_2 (A=1) KAPWR against the states' booking: STA 1.231 pW, SPICE 1.231 pW, error -5.73e-07 pW against 0.06156 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_clkinvkapwr_2 A=0: 5.722e-06 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.4104 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.001368 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.9497 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.9497 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.4111 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.4143 pW
- lpflow_lsbuf_lh_hl_isowell_tap_1 A=0: 0.9706 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.9706 pW

## What report_power leaves out

report_power on the combined characterisation library, unmodified, against the reference total. It holds the same cell groups as the written libraries, and every proof instance, released or not. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | reference | reference − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | 4.266e-07 | 0 |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | 4.46e-08 | 0 |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.642 | 8.208 | 6.566 | 6.566 |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | 5.117e-07 | 0 |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v0 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v0 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v0 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v0 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v0 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v0 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 2.666e-06 | 0 |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | 4.5e-08 | 0 |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.4143 | 6.98 | 6.565 | 6.566 |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | 1.637e-06 | 0 |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v1 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v1 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v1 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v1 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v1 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v1 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | 2.577e-08 | 0 |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | -5.374e-08 | 0 |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.642 | 8.207 | 6.565 | 6.566 |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | 5.236e-07 | 0 |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v2 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v2 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v2 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v2 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v2 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v2 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | 2.54e-06 | 0 |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | 3.907e-08 | 0 |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4111 | 2.053 | 1.642 | 1.642 |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | 1.971e-06 | 0 |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v3 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v3 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v3 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v3 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v3 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v3 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v4 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 2.666e-06 | 0 |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | -5.374e-08 | 0 |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.4143 | 6.98 | 6.565 | 6.566 |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | 8.395e-07 | 0 |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v4 | lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v4 | lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v4 | lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v4 | lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 | 3.728e-07 | 0 |
| v4 | lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v4 | lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 | 3.518e-07 | 0 |
| v5 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | 2.577e-08 | 0 |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | 4.5e-08 | 0 |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.642 | 8.207 | 6.565 | 6.566 |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | 1.53e-06 | 0 |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v5 | lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v5 | lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v5 | lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v5 | lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 1.381 | 7.407e-08 | 0 |
| v5 | lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
| v5 | lsbuf_lh_isowell_4 | A=1 | 1.381 | 1.381 | 1.183e-07 | 0 |
