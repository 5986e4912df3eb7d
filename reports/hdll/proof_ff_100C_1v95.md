# Proof at ff_100C_1v95

Run: `utdrip proof, 2026-12-21 13:31 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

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
| itl1 | 20000 |
| itl2 | 2000 |
| hold_ohms | 1000 |
| release_steps | 16 |
| output_pct | 10 |
| kcl_pct | 0.5 |
| kcl_floor_A | 5e-16 |
| alone_corner | ss_n40C_1v44 |
| gmin | 1e-18 |

36 of the 36 states walked converged and held every output at its level, in one session for each of the 9 cells.
The largest difference between the device bulk currents and I(VPB) was 1.71e-19 A (I(VPB) 1.19e-11 A), and between the supply side and the ground side 9.62e-05 pW (ground side 467.4 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 | -4.839e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 | -2.475e-06 | 2.986 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 66.96 | 66.96 | -8.683e-06 | 3.348 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 76.67 | 76.67 | -2.704e-06 | 3.834 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 235.9 | 235.9 | -6.87e-05 | 11.8 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 467.4 | 467.4 | 8.452e-05 | 23.37 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 22.7 | 22.7 | 5.006e-07 | 1.135 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 108.8 | 108.8 | -8.665e-06 | 5.44 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 152.3 | 152.3 | -2.967e-05 | 7.617 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 | -7.161e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 625 | 625 | 2.737e-05 | 31.25 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 60.83 | 60.83 | -2.527e-06 | 3.041 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 66.48 | 66.48 | -3.156e-06 | 3.324 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 205.6 | 205.6 | -5.669e-05 | 10.28 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 410.1 | 410.1 | 9.241e-06 | 20.51 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 67.75 | 67.75 | -1.014e-05 | 3.387 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 44.18 | 44.18 | 3.818e-07 | 2.209 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 139.4 | 139.4 | -3.181e-06 | 6.969 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 | -2.644e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 | -4.005e-05 | 5.269 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 174.8 | 174.8 | 3.976e-05 | 8.74 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 327.7 | 327.7 | -3.678e-05 | 16.39 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1244 | 1244 | 7.987e-05 | 62.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2488 | 2488 | 0.0002923 | 124.4 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 58.04 | 58.04 | -6.266e-06 | 2.902 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 171.6 | 171.6 | 1.445e-05 | 8.582 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 143.7 | 143.7 | -2.374e-05 | 7.184 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 | 2.313e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 34.71 | 34.71 | 3.442e-06 | 1.735 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 47.43 | 47.43 | 1.292e-06 | 2.371 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 124.4 | 124.4 | 1.286e-05 | 6.219 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 248.8 | 248.8 | 2.573e-05 | 12.44 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 119.7 | 119.7 | -3.136e-05 | 5.986 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 89.45 | 89.45 | 2.546e-06 | 4.472 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 115.4 | 115.4 | -1.19e-05 | 5.768 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 | -4.839e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 | -2.475e-06 | 2.986 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 66.96 | 66.96 | -8.683e-06 | 3.348 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 76.67 | 76.67 | -2.704e-06 | 3.834 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 235.9 | 235.9 | -6.87e-05 | 11.8 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 467.4 | 467.4 | 8.452e-05 | 23.37 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 22.7 | 22.7 | 5.006e-07 | 1.135 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 108.8 | 108.8 | -8.665e-06 | 5.44 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 152.3 | 152.3 | -2.967e-05 | 7.617 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 | -7.161e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 625 | 625 | 2.737e-05 | 31.25 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 60.83 | 60.83 | -2.527e-06 | 3.041 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 66.48 | 66.48 | -3.156e-06 | 3.324 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 205.6 | 205.6 | -5.669e-05 | 10.28 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 410.1 | 410.1 | 9.241e-06 | 20.51 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 67.75 | 67.75 | -1.014e-05 | 3.387 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 44.18 | 44.18 | 3.818e-07 | 2.209 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 139.4 | 139.4 | -3.181e-06 | 6.969 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 | -2.644e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 | -4.005e-05 | 5.269 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 174.8 | 174.8 | 3.976e-05 | 8.74 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 327.7 | 327.7 | -3.678e-05 | 16.39 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 1244 | 1244 | 7.987e-05 | 62.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 2488 | 2488 | 0.0002923 | 124.4 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 58.04 | 58.04 | -6.266e-06 | 2.902 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 171.6 | 171.6 | 1.445e-05 | 8.582 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 143.7 | 143.7 | -2.374e-05 | 7.184 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 | 2.313e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 34.71 | 34.71 | 3.442e-06 | 1.735 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 47.43 | 47.43 | 1.292e-06 | 2.371 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 124.4 | 124.4 | 1.286e-05 | 6.219 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 248.8 | 248.8 | 2.573e-05 | 12.44 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 119.7 | 119.7 | -3.136e-05 | 5.986 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 89.45 | 89.45 | 2.546e-06 | 4.472 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 115.4 | 115.4 | -1.19e-05 | 5.768 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 117.1 | 117.1 | -4.839e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 59.73 | 59.73 | 2.257e-06 | 2.986 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 66.96 | 66.96 | -8.683e-06 | 3.348 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 76.67 | 76.67 | -2.704e-06 | 3.834 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 235.9 | 235.9 | -5.796e-05 | 11.8 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 467.4 | 467.4 | -1.171e-05 | 23.37 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 22.7 | 22.7 | 1.887e-06 | 1.135 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 108.8 | 108.8 | -1.635e-05 | 5.44 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 152.3 | 152.3 | -2.967e-05 | 7.617 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 93.36 | 93.36 | -7.322e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 625 | 625 | 2.737e-05 | 31.25 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 60.83 | 60.83 | -3.224e-06 | 3.041 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 66.48 | 66.48 | -2.312e-06 | 3.324 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 205.6 | 205.6 | -2.452e-05 | 10.28 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 410.1 | 410.1 | -7.319e-06 | 20.51 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 67.75 | 67.75 | -1.014e-05 | 3.387 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 44.18 | 44.18 | -2.175e-06 | 2.209 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 139.4 | 139.4 | -3.181e-06 | 6.969 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 100.8 | 100.8 | -2.644e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 105.4 | 105.4 | -4.358e-05 | 5.269 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 174.8 | 174.8 | 3.976e-05 | 8.74 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 327.7 | 327.7 | -3.678e-05 | 16.39 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1244 | 1244 | 7.987e-05 | 62.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2488 | 2488 | 0.0002923 | 124.4 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 58.04 | 58.04 | -6.151e-06 | 2.902 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 171.6 | 171.6 | 1.445e-05 | 8.582 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 143.7 | 143.7 | -2.439e-05 | 7.184 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 92.15 | 92.15 | 3.232e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 34.71 | 34.71 | 4.961e-06 | 1.735 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 47.43 | 47.43 | 1.663e-06 | 2.371 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 124.4 | 124.4 | 1.286e-05 | 6.219 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 248.8 | 248.8 | 2.573e-05 | 12.44 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 119.7 | 119.7 | -3.136e-05 | 5.986 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 89.45 | 89.45 | 2.546e-06 | 4.472 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 115.4 | 115.4 | -1.19e-05 | 5.768 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 117.1 | 117.1 | -4.84e-05 | 5.854 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 59.73 | 59.73 | -1.5e-07 | 2.986 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 66.96 | 66.96 | -8.68e-06 | 3.348 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 76.67 | 76.67 | -2.7e-06 | 3.834 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 235.9 | 235.9 | -5.97e-05 | 11.8 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 467.4 | 467.4 | -9.9e-06 | 23.37 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 22.7 | 22.7 | 1.57e-06 | 1.135 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 108.8 | 108.8 | -1.63e-05 | 5.44 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 152.3 | 152.3 | -2.97e-05 | 7.617 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 93.36 | 93.36 | -7.33e-06 | 4.668 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 625 | 625 | 2.74e-05 | 31.25 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 60.83 | 60.83 | -3.19e-06 | 3.041 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 66.48 | 66.48 | -2.29e-06 | 3.324 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 205.6 | 205.6 | -2.43e-05 | 10.28 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 410.1 | 410.1 | -9.3e-06 | 20.51 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 67.75 | 67.75 | -1.014e-05 | 3.387 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 44.18 | 44.18 | 1.28e-06 | 2.209 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 139.4 | 139.4 | -3.2e-06 | 6.969 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 100.8 | 100.8 | -2.64e-05 | 5.041 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 105.4 | 105.4 | -4.37e-05 | 5.269 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 174.8 | 174.8 | 3.98e-05 | 8.74 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 327.7 | 327.7 | -3.68e-05 | 16.39 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 1244 | 1244 | 8e-05 | 62.21 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 2488 | 2488 | 0.000292 | 124.4 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 58.04 | 58.04 | -6.07e-06 | 2.902 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 171.6 | 171.6 | 1.44e-05 | 8.582 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 143.7 | 143.7 | -2.44e-05 | 7.184 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 92.15 | 92.15 | 3.22e-06 | 4.608 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 127.4 | 127.4 | 4.43e-05 | 6.371 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 34.71 | 34.71 | 3.61e-06 | 1.735 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 47.43 | 47.43 | 1.62e-06 | 2.371 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 124.4 | 124.4 | 1.29e-05 | 6.219 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 248.8 | 248.8 | 2.57e-05 | 12.44 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 119.7 | 119.7 | -3.14e-05 | 5.986 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 89.45 | 89.45 | 2.55e-06 | 4.472 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 115.4 | 115.4 | -1.19e-05 | 5.768 | pass |

## Worst cases

- Instance: v0 inputiso1p_1 (A=0 SLEEP=0) total against the reference: STA 117.1 pW, SPICE 117.1 pW, error -4.839e-05 pW against 5.854 pW.
- Unmodified library: v0 inputiso1p_1 (A=0 SLEEP=0) unmodified against the reference: STA 117.1 pW, SPICE 117.1 pW, error -4.839e-05 pW against 5.854 pW.
- View against the reference: v2 isobufsrc_4 (A=0 SLEEP=1) VPWR against the reference: STA 105.4 pW, SPICE 105.4 pW, error -4.358e-05 pW against 5.269 pW.
- View against the states' booking: v2 isobufsrc_4 (A=0 SLEEP=1) VPWR against the states' booking: STA 105.4 pW, SPICE 105.4 pW, error -4.37e-05 pW against 5.269 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none
