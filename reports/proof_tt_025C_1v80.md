# Proof at tt_025C_1v80

Run: `utdrip proof, 2026-12-20 01:40 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session holds the same instances from build/extracted and books each by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 1 fW) against the power booked to its pin. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/tt_025C_1v80/char.lib |
| VPWR | build/proof/tt_025C_1v80/view_VPWR.lib |
| KAPWR | build/proof/tt_025C_1v80/view_KAPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | -8.653e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | -5.216e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -1.08e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.388e-08 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | -5.216e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | 3.435e-08 | 1 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -6.755e-07 | 0.5516 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | -3.792e-07 | 0.4061 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -7.892e-08 | 0.5503 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 1.013e-07 | 0.217 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | -3.792e-07 | 0.4061 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | 1.068e-07 | 0.1604 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |

## Worst cases

- Instance bound: v0 isobufsrc_4 (A=0 SLEEP=0) total: STA 11.03 pW, SPICE 11.03 pW, error -8.653e-07 pW against 1 pW.
- Rail views: v0 clkinvkapwr_2 (A=0) KAPWR: STA 0.1094 pW, SPICE 0.1094 pW, error 3.226e-08 pW against 0.00547 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_clkinvkapwr_2 A=0: 0.1094 pW

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 4.115 | 0.1094 | -4.006 | 0.1094 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | 8.653e-07 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 4.115 | 8.121 | 4.006 | 8.121 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | 1.08e-07 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 4.115 | 0.1094 | -4.006 | 0.1094 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | -5.388e-08 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 4.115 | 8.121 | 4.006 | 8.121 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | -3.435e-08 | 0 |
