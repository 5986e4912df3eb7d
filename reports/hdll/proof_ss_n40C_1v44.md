# Proof at ss_n40C_1v44

Run: `utdrip proof, 2026-12-21 13:31 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/hdll/proof/ss_n40C_1v44/char.lib |
| VPWR | build/hdll/proof/ss_n40C_1v44/view_VPWR.lib |

The proof leaves out the instances of the cells that this corner leaves out, with their ports and vector columns:

| cell | why |
| --- | --- |
| isobufsrc_2 | A=0 SLEEP=0 fails its screen |
| inputiso0n_1 | A=0 SLEEP_B=0 fails its screen |
| inputiso0p_1 | A=0 SLEEP=1 fails its screen |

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
| alone_corner | ss_n40C_1v44 |
| gmin | 1e-18 |

24 of the 24 states walked converged and held every output at its level, in one session for each of the 6 cells.
The largest difference between the device bulk currents and I(VPB) was 1.42e-19 A (I(VPB) 1.446e-16 A), and between the supply side and the ground side 3.43e-05 pW (ground side 0.0006318 pW).

## One state per session

At this corner every walked state is also solved in a session of its own, the reference's form before it took one session per cell. Each reading of the two, the instance total and each rail, must agree within the reference's KCL bound, max(0.5% of the larger, 5e-16 A × VDD).

48 readings compared, 0 apart.
Every reading of the two agreed to the last printed digit.

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.067e-09 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01026 | -1.083e-06 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.327e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0003418 | 0.0003542 | -1.242e-05 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0006591 | 0.0006318 | 2.731e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.1555 | 0.1555 | -5.109e-09 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002109 | -3.377e-08 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 | 1.849e-09 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.01016 | 0.01016 | 2.124e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.08139 | 0.0814 | -1.155e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 0.1628 | 0.1628 | -1.179e-08 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1656 | 0.1656 | 1.394e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -8.313e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 0.0407 | 0.04069 | 1.843e-06 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -1.841e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.02137 | 0.02137 | -4.184e-09 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.04273 | 0.04273 | -1.017e-09 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1555 | 0.1555 | 1.086e-09 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 | 5.363e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 0.0407 | 0.0407 | -4.616e-09 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.1554 | 0.1554 | -1.817e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.1016 | 0.1016 | -4.51e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 0.2032 | 0.2032 | 1.679e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.1556 | 0.1556 | 2.122e-08 | 1 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.067e-09 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01026 | -1.083e-06 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 | -4.327e-09 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.0003418 | 0.0003542 | -1.242e-05 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 0.0006591 | 0.0006318 | 2.731e-05 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 0.1555 | 0.1555 | -5.109e-09 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002109 | -3.377e-08 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 | 1.849e-09 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.01016 | 0.01016 | 2.124e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 0.08139 | 0.0814 | -1.155e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 0.1628 | 0.1628 | -1.179e-08 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 0.1656 | 0.1656 | 1.394e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -8.313e-10 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 0.0407 | 0.04069 | 1.843e-06 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 | -1.841e-09 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 0.02137 | 0.02137 | -4.184e-09 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 0.04273 | 0.04273 | -1.017e-09 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 0.1555 | 0.1555 | 1.086e-09 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 | 5.363e-09 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 0.0407 | 0.0407 | -4.616e-09 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 0.1554 | 0.1554 | -1.817e-07 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 0.1016 | 0.1016 | -4.51e-08 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 0.2032 | 0.2032 | 1.679e-08 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 0.1556 | 0.1556 | 2.122e-08 | 1 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -4.067e-09 | 0.001 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01026 | 0.01027 | -2.156e-06 | 0.001 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -4.327e-09 | 0.001 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0003418 | 0.0003397 | 2.11e-06 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0006591 | 0.0006663 | -7.205e-06 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.1555 | 0.1555 | -5.108e-09 | 0.007773 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002109 | 0.000211 | -7.88e-08 | 0.001 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.01068 | 0.01068 | 1.857e-09 | 0.001 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.01016 | 0.01016 | -7.037e-10 | 0.001 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.08139 | 0.08139 | -2.188e-08 | 0.00407 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.1628 | 0.1628 | -3.977e-08 | 0.008139 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1656 | 0.1656 | 1.394e-08 | 0.008278 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | -8.313e-10 | 0.007773 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.0407 | 0.0407 | -1.78e-10 | 0.002035 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | -1.841e-09 | 0.007776 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02137 | 0.02137 | -4.184e-09 | 0.001068 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.04273 | 0.04273 | -1.016e-09 | 0.002137 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1555 | 0.1555 | -5.123e-09 | 0.007773 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1555 | 0.1555 | -8.463e-10 | 0.007773 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.0407 | 0.0407 | -4.616e-09 | 0.002035 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.1554 | 0.1554 | -1.889e-08 | 0.007771 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.1016 | 0.1016 | -4.51e-08 | 0.005079 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 0.2032 | 0.2032 | 1.679e-08 | 0.01016 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.1556 | 0.1556 | -1.966e-08 | 0.00778 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -4.07e-09 | 0.0005081 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.01026 | 0.01026 | 1.4e-09 | 0.0005132 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.01016 | 0.01016 | -4.33e-09 | 0.000508 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.0003418 | 0.0003418 | -4.6e-11 | 0.001 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 0.0006591 | 0.0006591 | -8.2e-11 | 0.001 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 0.1555 | 0.1555 | -5.1e-09 | 0.007773 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.0002109 | 0.0002109 | -2.5e-11 | 0.001 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.01068 | 0.01068 | 1.86e-09 | 0.0005341 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.01016 | 0.01016 | -7e-10 | 0.000508 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 0.08139 | 0.08139 | 5.23e-09 | 0.00407 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 0.1628 | 0.1628 | -3.97e-08 | 0.008139 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 0.1656 | 0.1656 | 1.39e-08 | 0.008278 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | -8e-10 | 0.007773 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 0.0407 | 0.0407 | -1.8e-10 | 0.002035 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 0.1555 | 0.1555 | -1.8e-09 | 0.007776 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 0.02137 | 0.02137 | -4.18e-09 | 0.001068 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 0.04273 | 0.04273 | -1.02e-09 | 0.002137 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 0.1555 | 0.1555 | -5.1e-09 | 0.007773 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.1555 | 0.1555 | 9e-10 | 0.007773 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 0.0407 | 0.0407 | -4.62e-09 | 0.002035 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 0.1554 | 0.1554 | -4.6e-09 | 0.007771 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 0.1016 | 0.1016 | -4.51e-08 | 0.005079 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 0.2032 | 0.2032 | 1.68e-08 | 0.01016 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 0.1556 | 0.1556 | 2.88e-08 | 0.00778 | pass |

## Worst cases

- Instance: v0 isobufsrc_16 (A=0 SLEEP=0) total against the reference: STA 0.0006591 pW, SPICE 0.0006318 pW, error 2.731e-05 pW against 1 pW.
- Unmodified library: v0 isobufsrc_16 (A=0 SLEEP=0) unmodified against the reference: STA 0.0006591 pW, SPICE 0.0006318 pW, error 2.731e-05 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 0.0006591 pW, SPICE 0.0006663 pW, error -7.205e-06 pW against 0.001 pW.
- View against the states' booking: v3 isobufsrc_8 (A=1 SLEEP=1) VPWR against the states' booking: STA 0.1016 pW, SPICE 0.1016 pW, error -4.51e-08 pW against 0.005079 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- inputiso1n_1 A=0 SLEEP_B=0: 0.1555 pW
- inputiso1n_1 A=0 SLEEP_B=1: 0.1656 pW
- inputiso1n_1 A=1 SLEEP_B=0: 0.1555 pW
- inputiso1n_1 A=1 SLEEP_B=1: 0.1556 pW
- inputiso1p_1 A=0 SLEEP=0: 0.01016 pW
- inputiso1p_1 A=0 SLEEP=1: 0.0002109 pW
- inputiso1p_1 A=1 SLEEP=0: 0.1555 pW
- inputiso1p_1 A=1 SLEEP=1: 0.1555 pW
- isobufsrc_1 A=0 SLEEP=0: 0.01016 pW
- isobufsrc_1 A=0 SLEEP=1: 0.01016 pW
- isobufsrc_1 A=1 SLEEP=0: 0.1555 pW
- isobufsrc_1 A=1 SLEEP=1: 0.1554 pW
- isobufsrc_16 A=0 SLEEP=0: 0.0006318 pW
- isobufsrc_16 A=0 SLEEP=1: 0.1628 pW
- isobufsrc_16 A=1 SLEEP=0: 0.04273 pW
- isobufsrc_16 A=1 SLEEP=1: 0.2032 pW
- isobufsrc_4 A=0 SLEEP=0: 0.0407 pW
- isobufsrc_4 A=0 SLEEP=1: 0.04069 pW
- isobufsrc_4 A=1 SLEEP=0: 0.01068 pW
- isobufsrc_4 A=1 SLEEP=1: 0.01026 pW
- isobufsrc_8 A=0 SLEEP=0: 0.0003542 pW
- isobufsrc_8 A=0 SLEEP=1: 0.0814 pW
- isobufsrc_8 A=1 SLEEP=0: 0.02137 pW
- isobufsrc_8 A=1 SLEEP=1: 0.1016 pW
