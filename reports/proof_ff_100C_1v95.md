# Proof at ff_100C_1v95

Run: `utdrip proof, 2026-12-20 01:40 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session holds the same instances from build/extracted and books each by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 1 fW) against the power booked to its pin. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_100C_1v95/char.lib |
| VPWR | build/proof/ff_100C_1v95/view_VPWR.lib |
| KAPWR | build/proof/ff_100C_1v95/view_KAPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | -0.01903 | 99.11 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.01425 | 71.56 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -0.0004919 | 9.21 | pass |
| v2 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | -0.004623 | 54.34 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.01425 | 71.56 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | -0.008109 | 79.42 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -1.683e-05 | 99.11 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | 9.855e-06 | 71.56 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -3.141e-05 | 9.21 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.0001296 | 54.34 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | 9.855e-06 | 71.56 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.000253 | 79.42 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |

## Worst cases

- Instance bound: v1 clkinvkapwr_2 (A=1) total: STA 1431 pW, SPICE 1431 pW, error -0.01425 pW against 71.56 pW.
- Rail views: v1 isobufsrc_4 (A=0 SLEEP=1) VPWR: STA 184.2 pW, SPICE 184.2 pW, error -3.141e-05 pW against 9.21 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 766.3 | 101.4 | -664.9 | 101.4 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | 0.01903 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 766.3 | 1431 | 664.9 | 1431 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | 0.0004919 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 766.3 | 101.4 | -664.9 | 101.4 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.004623 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 766.3 | 1431 | 664.9 | 1431 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | 0.008109 | 0 |
