# Proof at ff_100C_1v95

Run: `utdrip proof, 2026-12-20 17:51 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell of each vector, built by the proof from the same netlist and build/extracted, with node 0 at ground and one source per pin. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views must meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/hdll/proof/ff_100C_1v95/char.lib |
| VPWR | build/hdll/proof/ff_100C_1v95/view_VPWR.lib |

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
The largest difference between the device bulk currents and I(VPB) was -1.78e-16 A (I(VPB) 1.067e-11 A), and between the supply side and the ground side 0.00352 pW (ground side 105.4 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 | -4.839e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 | -5.956e-06 | 2.986 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 | -7.275e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 625 | 625 | 2.737e-05 | 31.25 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 | -2.644e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 | 0.003129 | 5.269 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 | 3.112e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, held to the same instance bound. It covers every cell whose supply pins are all primary_power, because OpenSTA keeps all their groups (inputiso1p_1 and isobufsrc_4). Every cell here is covered.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 | -4.839e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 | -5.956e-06 | 2.986 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 | -7.275e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 625 | 625 | 2.737e-05 | 31.25 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 | -2.644e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 | 0.003129 | 5.269 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 | 3.112e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 117.1 | 117.1 | -5.201e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 59.73 | 59.73 | -6.31e-06 | 2.986 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 93.36 | 93.36 | -9.786e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 625 | 625 | -6.36e-05 | 31.25 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 100.8 | 100.8 | -2.702e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 105.4 | 105.4 | -5.879e-05 | 5.269 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 92.15 | 92.15 | -8.826e-07 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 127.4 | 127.4 | 5.442e-05 | 6.371 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 117.1 | 117.1 | -4.84e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 59.73 | 59.73 | -1.5e-07 | 2.986 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 93.36 | 93.36 | -7.33e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 625 | 625 | 2.74e-05 | 31.25 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 100.8 | 100.8 | -2.64e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 105.4 | 105.4 | -4.37e-05 | 5.269 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 92.15 | 92.15 | 3.22e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |

## Worst cases

- Instance: v2 isobufsrc_4 (A=0 SLEEP=1) total against the reference: STA 105.4 pW, SPICE 105.4 pW, error 0.003129 pW against 5.269 pW.
- Unmodified library: v2 isobufsrc_4 (A=0 SLEEP=1) unmodified against the reference: STA 105.4 pW, SPICE 105.4 pW, error 0.003129 pW against 5.269 pW.
- View against the reference: v2 isobufsrc_4 (A=0 SLEEP=1) VPWR against the reference: STA 105.4 pW, SPICE 105.4 pW, error -5.879e-05 pW against 5.269 pW.
- View against the states' booking: v2 isobufsrc_4 (A=0 SLEEP=1) VPWR against the states' booking: STA 105.4 pW, SPICE 105.4 pW, error -4.37e-05 pW against 5.269 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none

## What report_power leaves out

report_power on the combined characterisation library, unmodified, against the reference total. It holds the same cell groups as the written libraries, and every proof instance, released or not. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | reference | reference − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 | 4.839e-05 | 0 |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 | 5.956e-06 | 0 |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 | 7.275e-06 | 0 |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 625 | 625 | -2.737e-05 | 0 |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 | 2.644e-05 | 0 |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 | -0.003129 | 0 |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 | -3.112e-06 | 0 |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 | -4.43e-05 | 0 |
