# Proof at ss_n40C_1v44

Run: `utdrip proof, 2026-12-20 17:51 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell of each vector, built by the proof from the same netlist and build/extracted, with node 0 at ground and one source per pin. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views must meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/hdll/proof/ss_n40C_1v44/char.lib |
| VPWR | build/hdll/proof/ss_n40C_1v44/view_VPWR.lib |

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
The largest difference between the device bulk currents and I(VPB) was 1.25e-16 A (I(VPB) 7.001e-15 A), and between the supply side and the ground side -0.000181 pW (ground side 0.01027 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.067e-09 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01027 | -2.422e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002111 | -2.444e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 | 1.857e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -8.313e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 0.0407 | 0.0407 | -3.516e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 | 5.363e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 0.0407 | 0.0407 | -4.616e-09 | 1 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, held to the same instance bound. It covers every cell whose supply pins are all primary_power, because OpenSTA keeps all their groups (inputiso1p_1 and isobufsrc_4). Every cell here is covered.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.067e-09 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01027 | -2.422e-06 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002111 | -2.444e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 | 1.857e-09 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -8.313e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 0.0407 | 0.0407 | -3.516e-06 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 | 5.363e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 0.0407 | 0.0407 | -4.616e-09 | 1 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -3.929e-07 | 0.001 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01026 | 0.01026 | -9.478e-07 | 0.001 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002109 | 0.0002115 | -5.892e-07 | 0.001 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.01068 | 0.0107 | -1.583e-05 | 0.001 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | 9.447e-06 | 0.007773 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.0407 | 0.0407 | -8.775e-07 | 0.002035 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1555 | 0.1555 | 9.14e-06 | 0.007773 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.0407 | 0.04068 | 1.572e-05 | 0.002034 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -4.07e-09 | 0.0005081 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01026 | 0.01026 | 1.4e-09 | 0.0005132 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002109 | 0.0002109 | -2.5e-11 | 0.001 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.01068 | 0.01068 | 1.86e-09 | 0.0005341 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | -8e-10 | 0.007773 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.0407 | 0.0407 | -1.8e-10 | 0.002035 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1555 | 0.1555 | 9e-10 | 0.007773 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.0407 | 0.0407 | -4.62e-09 | 0.002035 | pass |

## Worst cases

- Instance: v2 isobufsrc_4 (A=0 SLEEP=1) total against the reference: STA 0.0407 pW, SPICE 0.0407 pW, error -3.516e-06 pW against 1 pW.
- Unmodified library: v2 isobufsrc_4 (A=0 SLEEP=1) unmodified against the reference: STA 0.0407 pW, SPICE 0.0407 pW, error -3.516e-06 pW against 1 pW.
- View against the reference: v1 isobufsrc_4 (A=1 SLEEP=0) VPWR against the reference: STA 0.01068 pW, SPICE 0.0107 pW, error -1.583e-05 pW against 0.001 pW.
- View against the states' booking: v0 inputiso1p_1 (A=0 SLEEP=0) VPWR against the states' booking: STA 0.01016 pW, SPICE 0.01016 pW, error -4.07e-09 pW against 0.0005081 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- inputiso1p_1 A=0 SLEEP=0: 0.01016 pW
- inputiso1p_1 A=0 SLEEP=1: 0.0002111 pW
- inputiso1p_1 A=1 SLEEP=0: 0.1555 pW
- inputiso1p_1 A=1 SLEEP=1: 0.1555 pW
- isobufsrc_4 A=0 SLEEP=0: 0.0407 pW
- isobufsrc_4 A=0 SLEEP=1: 0.0407 pW
- isobufsrc_4 A=1 SLEEP=0: 0.01068 pW
- isobufsrc_4 A=1 SLEEP=1: 0.01027 pW

## What report_power leaves out

report_power on the combined characterisation library, unmodified, against the reference total. It holds the same cell groups as the written libraries, and every proof instance, released or not. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | reference | reference − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | 4.067e-09 | 0 |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01027 | 2.422e-06 | 0 |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002111 | 2.444e-07 | 0 |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 | -1.857e-09 | 0 |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | 8.313e-10 | 0 |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 0.0407 | 0.0407 | 3.516e-06 | 0 |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 | -5.363e-09 | 0 |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 0.0407 | 0.0407 | 4.616e-09 | 0 |
