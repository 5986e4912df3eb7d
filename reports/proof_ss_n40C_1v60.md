# Proof at ss_n40C_1v60

Run: `utdrip proof, 2026-12-20 02:04 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session holds the same instances from build/extracted and books each by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 1 fW) against the power booked to its pin. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/lib/ss_n40C_1v60/utdrip_lpflow_ss_n40C_1v60.lib |
| VPWR | build/proof/ss_n40C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v60/view_KAPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -5.053e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -8.19e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -4.475e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | 3.147e-08 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001367 | 7.657e-07 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -7.981e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -1.845e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 1.104e-07 | 1 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.286e-13 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | -5.053e-08 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.475e-07 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.475e-07 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 4.029e-07 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.286e-13 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001367 | 7.654e-07 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | -1.847e-06 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -3.907e-08 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |

## Worst cases

- Instance bound: v3 isobufsrc_4 (A=1 SLEEP=1) total: STA 0.4143 pW, SPICE 0.4143 pW, error -1.845e-06 pW against 1 pW.
- Rail views: v2 inputiso1p_1 (A=0 SLEEP=1) VPWR: STA 0.001368 pW, SPICE 0.001367 pW, error 7.654e-07 pW against 0.001 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_clkinvkapwr_2 A=0: 5.722e-06 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.4104 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.001367 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.9497 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.9497 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.4111 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.4143 pW

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | 4.266e-07 | 0 |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | 5.053e-08 | 0 |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.642 | 8.208 | 6.566 | 6.566 |
| v1 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 4.475e-07 | 0 |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | 4.5e-08 | 0 |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.4143 | 6.98 | 6.566 | 6.566 |
| v2 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | 2.577e-08 | 0 |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001367 | -7.657e-07 | 0 |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.642 | 8.208 | 6.566 | 6.566 |
| v3 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | 1.845e-06 | 0 |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | 3.907e-08 | 0 |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4111 | 2.053 | 1.642 | 1.642 |
