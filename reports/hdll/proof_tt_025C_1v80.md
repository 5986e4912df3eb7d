# Proof at tt_025C_1v80

Run: `utdrip proof, 2026-12-20 17:51 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell of each vector, built by the proof from the same netlist and build/extracted, with node 0 at ground and one source per pin. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views must meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/hdll/proof/tt_025C_1v80/char.lib |
| VPWR | build/hdll/proof/tt_025C_1v80/view_VPWR.lib |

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

8 of 8 sessions converged and held every output at its level.
The largest difference between the device bulk currents and I(VPB) was 4.04e-16 A (I(VPB) 1.315e-12 A), and between the supply side and the ground side -0.000766 pW (ground side 2.579 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 | -2.985e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.696 | 0.696 | 4.918e-05 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 | -8.411e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 | 5.951e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 | -6.887e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 | 2.366e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 | 1.109e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 | -3.607e-07 | 1 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, held to the same instance bound. It covers every cell whose supply pins are all primary_power, because OpenSTA keeps all their groups (inputiso1p_1 and isobufsrc_4). Every cell here is covered.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 | -2.985e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.696 | 0.696 | 4.918e-05 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 | -8.411e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 | 5.951e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 | -6.887e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 | 2.366e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 | 1.109e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 | -3.607e-07 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.7042 | 0.7042 | 5.663e-06 | 0.03521 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.696 | 0.696 | 2.833e-06 | 0.0348 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2972 | 0.2973 | -9.666e-06 | 0.01486 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.229 | 2.229 | -0.0001059 | 0.1114 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.445 | 3.445 | -5.74e-06 | 0.1723 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.576 | 2.576 | -5.705e-06 | 0.1288 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.445 | 3.445 | -5.984e-06 | 0.1722 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.579 | 2.579 | 3.843e-05 | 0.129 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.7042 | 0.7042 | -2.98e-08 | 0.03521 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.696 | 0.696 | -2.3e-09 | 0.0348 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2972 | 0.2972 | -1.45e-08 | 0.01486 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.229 | 2.229 | 6e-08 | 0.1114 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.445 | 3.445 | -6.9e-08 | 0.1723 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.576 | 2.576 | 1.14e-07 | 0.1288 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.445 | 3.445 | 9.5e-08 | 0.1722 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.579 | 2.579 | -3.61e-07 | 0.129 | pass |

## Worst cases

- Instance: v0 isobufsrc_4 (A=1 SLEEP=1) total against the reference: STA 0.696 pW, SPICE 0.696 pW, error 4.918e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_4 (A=1 SLEEP=1) unmodified against the reference: STA 0.696 pW, SPICE 0.696 pW, error 4.918e-05 pW against 1 pW.
- View against the reference: v1 isobufsrc_4 (A=1 SLEEP=0) VPWR against the reference: STA 2.229 pW, SPICE 2.229 pW, error -0.0001059 pW against 0.1114 pW.
- View against the states' booking: v3 isobufsrc_4 (A=0 SLEEP=0) VPWR against the states' booking: STA 2.579 pW, SPICE 2.579 pW, error -3.61e-07 pW against 0.129 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- inputiso1p_1 A=0 SLEEP=0: 0.7042 pW
- inputiso1p_1 A=0 SLEEP=1: 0.2972 pW
- isobufsrc_4 A=1 SLEEP=1: 0.696 pW

## What report_power leaves out

report_power on the combined characterisation library, unmodified, against the reference total. It holds the same cell groups as the written libraries, and every proof instance, released or not. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | reference | reference − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 | 2.985e-08 | 0 |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.696 | 0.696 | -4.918e-05 | 0 |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 | 8.411e-07 | 0 |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 | -5.951e-08 | 0 |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 | 6.887e-08 | 0 |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 | -2.366e-06 | 0 |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 | -1.109e-07 | 0 |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 | 3.607e-07 | 0 |
