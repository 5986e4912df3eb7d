# Proof at tt_025C_1v80

Run: `utdrip proof, 2026-12-21 13:31 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hdll_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hdll_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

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
The largest difference between the device bulk currents and I(VPB) was 1.86e-21 A (I(VPB) 3.831e-13 A), and between the supply side and the ground side 0.000231 pW (ground side 10.3 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 | -2.985e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.696 | 0.696 | -1.297e-06 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.6498 | 0.6498 | -2.455e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1.243 | 1.243 | 4.835e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.6096 | 0.6096 | -1.052e-05 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 1.218 | 1.218 | 3.286e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 0.6002 | 0.6002 | -2.703e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 0.6919 | 0.6919 | -1.546e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 3.5 | 3.5 | 2.135e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 | -9.05e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 | 5.951e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.6488 | 0.6488 | -1.466e-09 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 1.241 | 1.241 | 3.387e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 5.15 | 5.15 | 2.456e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 10.3 | 10.3 | 0.0002337 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.6502 | 0.6502 | 2.112e-09 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 3.84 | 3.84 | 6.932e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 3.944 | 3.944 | -5.528e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 | -6.887e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 | -1.994e-06 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 3.649 | 3.649 | 2.449e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 4.057 | 4.057 | 1.937e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 4.455 | 4.455 | 4.73e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 8.91 | 8.91 | -1.465e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.6371 | 0.6371 | 1.838e-08 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 6.739 | 6.739 | -9.484e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.5 | 3.5 | -4.806e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 | 1.635e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 | -3.607e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 3.266 | 3.266 | -6.165e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 3.292 | 3.292 | -2.078e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 5.936 | 5.936 | -4.898e-07 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 11.87 | 11.87 | -9.396e-07 | 1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 6.684 | 6.684 | -3.714e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 3.89 | 3.89 | 2.731e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 3.537 | 3.537 | -1.129e-06 | 1 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 | -2.985e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | 0.696 | 0.696 | -1.297e-06 | 1 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | 0.6498 | 0.6498 | -2.455e-08 | 1 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | 1.243 | 1.243 | 4.835e-07 | 1 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | 0.6096 | 0.6096 | -1.052e-05 | 1 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | 1.218 | 1.218 | 3.286e-05 | 1 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | 0.6002 | 0.6002 | -2.703e-07 | 1 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | 0.6919 | 0.6919 | -1.546e-07 | 1 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | 3.5 | 3.5 | 2.135e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 | -9.05e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 | 5.951e-08 | 1 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | 0.6488 | 0.6488 | -1.466e-09 | 1 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | 1.241 | 1.241 | 3.387e-07 | 1 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | 5.15 | 5.15 | 2.456e-05 | 1 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | 10.3 | 10.3 | 0.0002337 | 1 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | 0.6502 | 0.6502 | 2.112e-09 | 1 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | 3.84 | 3.84 | 6.932e-07 | 1 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | 3.944 | 3.944 | -5.528e-07 | 1 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 | -6.887e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 | -1.994e-06 | 1 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | 3.649 | 3.649 | 2.449e-07 | 1 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | 4.057 | 4.057 | 1.937e-07 | 1 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | 4.455 | 4.455 | 4.73e-07 | 1 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | 8.91 | 8.91 | -1.465e-07 | 1 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | 0.6371 | 0.6371 | 1.838e-08 | 1 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | 6.739 | 6.739 | -9.484e-08 | 1 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | 3.5 | 3.5 | -4.806e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 | 1.635e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 | -3.607e-07 | 1 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | 3.266 | 3.266 | -6.165e-07 | 1 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | 3.292 | 3.292 | -2.078e-06 | 1 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | 5.936 | 5.936 | -4.898e-07 | 1 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | 11.87 | 11.87 | -9.396e-07 | 1 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | 6.684 | 6.684 | -3.714e-07 | 1 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | 3.89 | 3.89 | 2.731e-07 | 1 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | 3.537 | 3.537 | -1.129e-06 | 1 | pass |

## Written libraries against the reference

No library is released at this corner, so none is read.

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.7042 | 0.7042 | -2.985e-08 | 0.03521 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.696 | 0.696 | -4.631e-06 | 0.0348 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.6498 | 0.6498 | -2.455e-08 | 0.03249 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1.243 | 1.243 | 4.835e-07 | 0.06213 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.6096 | 0.6096 | 6.336e-06 | 0.03048 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 1.218 | 1.218 | 5.703e-05 | 0.0609 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 0.6002 | 0.6002 | 7.649e-07 | 0.03001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 0.6919 | 0.6919 | -8.426e-08 | 0.0346 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 3.5 | 3.5 | 2.135e-07 | 0.175 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2972 | 0.2972 | -1.033e-06 | 0.01486 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.229 | 2.229 | 5.951e-08 | 0.1114 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.6488 | 0.6488 | -4.078e-08 | 0.03244 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.241 | 1.241 | 6.796e-08 | 0.06205 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 5.15 | 5.15 | 3.377e-07 | 0.2575 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 10.3 | 10.3 | 2.775e-06 | 0.515 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.6502 | 0.6502 | 2.112e-09 | 0.03251 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 3.84 | 3.84 | 3.144e-06 | 0.192 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 3.944 | 3.944 | -5.528e-07 | 0.1972 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.445 | 3.445 | -6.887e-08 | 0.1723 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.576 | 2.576 | 7.343e-08 | 0.1288 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.649 | 3.649 | 2.449e-07 | 0.1824 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.057 | 4.057 | 1.937e-07 | 0.2029 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 4.455 | 4.455 | 4.73e-07 | 0.2227 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 8.91 | 8.91 | -1.464e-07 | 0.4455 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.6371 | 0.6371 | 3.227e-07 | 0.03186 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 6.739 | 6.739 | -9.485e-08 | 0.337 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.5 | 3.5 | 1.131e-07 | 0.175 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.445 | 3.445 | 5.154e-08 | 0.1722 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.579 | 2.579 | -3.607e-07 | 0.129 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 3.266 | 3.266 | -6.822e-07 | 0.1633 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 3.292 | 3.292 | -9.781e-07 | 0.1646 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 5.936 | 5.936 | -4.898e-07 | 0.2968 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 11.87 | 11.87 | -9.396e-07 | 0.5936 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 6.684 | 6.684 | -3.714e-07 | 0.3342 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 3.89 | 3.89 | 2.731e-07 | 0.1945 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 3.537 | 3.537 | -1.26e-06 | 0.1769 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.7042 | 0.7042 | -2.98e-08 | 0.03521 | pass |
| v0 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.696 | 0.696 | -2.3e-09 | 0.0348 | pass |
| v0 | isobufsrc_1 | A=0 SLEEP=0 | VPWR | 0.6498 | 0.6498 | -2.45e-08 | 0.03249 | pass |
| v0 | isobufsrc_2 | A=0 SLEEP=0 | VPWR | 1.243 | 1.243 | 4.84e-07 | 0.06213 | pass |
| v0 | isobufsrc_8 | A=0 SLEEP=0 | VPWR | 0.6096 | 0.6096 | -7.99e-08 | 0.03048 | pass |
| v0 | isobufsrc_16 | A=0 SLEEP=0 | VPWR | 1.218 | 1.218 | -2.55e-07 | 0.0609 | pass |
| v0 | inputiso0n_1 | A=0 SLEEP_B=0 | VPWR | 0.6002 | 0.6002 | -4.5e-09 | 0.03001 | pass |
| v0 | inputiso0p_1 | A=0 SLEEP=0 | VPWR | 0.6919 | 0.6919 | -4.69e-08 | 0.0346 | pass |
| v0 | inputiso1n_1 | A=0 SLEEP_B=0 | VPWR | 3.5 | 3.5 | 2.14e-07 | 0.175 | pass |
| v1 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.2972 | 0.2972 | -1.45e-08 | 0.01486 | pass |
| v1 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 2.229 | 2.229 | 6e-08 | 0.1114 | pass |
| v1 | isobufsrc_1 | A=0 SLEEP=1 | VPWR | 0.6488 | 0.6488 | -2.32e-08 | 0.03244 | pass |
| v1 | isobufsrc_2 | A=0 SLEEP=1 | VPWR | 1.241 | 1.241 | 1.05e-07 | 0.06205 | pass |
| v1 | isobufsrc_8 | A=0 SLEEP=1 | VPWR | 5.15 | 5.15 | 3.84e-07 | 0.2575 | pass |
| v1 | isobufsrc_16 | A=0 SLEEP=1 | VPWR | 10.3 | 10.3 | 4.1e-07 | 0.515 | pass |
| v1 | inputiso0n_1 | A=0 SLEEP_B=1 | VPWR | 0.6502 | 0.6502 | 2.1e-09 | 0.03251 | pass |
| v1 | inputiso0p_1 | A=0 SLEEP=1 | VPWR | 3.84 | 3.84 | 3.4e-07 | 0.192 | pass |
| v1 | inputiso1n_1 | A=0 SLEEP_B=1 | VPWR | 3.944 | 3.944 | -5.53e-07 | 0.1972 | pass |
| v2 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 3.445 | 3.445 | -6.9e-08 | 0.1723 | pass |
| v2 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2.576 | 2.576 | 1.14e-07 | 0.1288 | pass |
| v2 | isobufsrc_1 | A=1 SLEEP=0 | VPWR | 3.649 | 3.649 | 2.45e-07 | 0.1824 | pass |
| v2 | isobufsrc_2 | A=1 SLEEP=0 | VPWR | 4.057 | 4.057 | 1.94e-07 | 0.2029 | pass |
| v2 | isobufsrc_8 | A=1 SLEEP=0 | VPWR | 4.455 | 4.455 | 4.73e-07 | 0.2227 | pass |
| v2 | isobufsrc_16 | A=1 SLEEP=0 | VPWR | 8.91 | 8.91 | -1.46e-07 | 0.4455 | pass |
| v2 | inputiso0n_1 | A=1 SLEEP_B=0 | VPWR | 0.6371 | 0.6371 | -4e-09 | 0.03186 | pass |
| v2 | inputiso0p_1 | A=1 SLEEP=0 | VPWR | 6.739 | 6.739 | -9.5e-08 | 0.337 | pass |
| v2 | inputiso1n_1 | A=1 SLEEP_B=0 | VPWR | 3.5 | 3.5 | 1.35e-07 | 0.175 | pass |
| v3 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 3.445 | 3.445 | 9.5e-08 | 0.1722 | pass |
| v3 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 2.579 | 2.579 | -3.61e-07 | 0.129 | pass |
| v3 | isobufsrc_1 | A=1 SLEEP=1 | VPWR | 3.266 | 3.266 | 3.9e-08 | 0.1633 | pass |
| v3 | isobufsrc_2 | A=1 SLEEP=1 | VPWR | 3.292 | 3.292 | -7.9e-08 | 0.1646 | pass |
| v3 | isobufsrc_8 | A=1 SLEEP=1 | VPWR | 5.936 | 5.936 | -4.9e-07 | 0.2968 | pass |
| v3 | isobufsrc_16 | A=1 SLEEP=1 | VPWR | 11.87 | 11.87 | -9.4e-07 | 0.5936 | pass |
| v3 | inputiso0n_1 | A=1 SLEEP_B=1 | VPWR | 6.684 | 6.684 | -3.71e-07 | 0.3342 | pass |
| v3 | inputiso0p_1 | A=1 SLEEP=1 | VPWR | 3.89 | 3.89 | 2.73e-07 | 0.1945 | pass |
| v3 | inputiso1n_1 | A=1 SLEEP_B=1 | VPWR | 3.537 | 3.537 | 4.34e-07 | 0.1769 | pass |

## Worst cases

- Instance: v1 isobufsrc_16 (A=0 SLEEP=1) total against the reference: STA 10.3 pW, SPICE 10.3 pW, error 0.0002337 pW against 1 pW.
- Unmodified library: v1 isobufsrc_16 (A=0 SLEEP=1) unmodified against the reference: STA 10.3 pW, SPICE 10.3 pW, error 0.0002337 pW against 1 pW.
- View against the reference: v0 isobufsrc_16 (A=0 SLEEP=0) VPWR against the reference: STA 1.218 pW, SPICE 1.218 pW, error 5.703e-05 pW against 0.0609 pW.
- View against the states' booking: v0 isobufsrc_2 (A=0 SLEEP=0) VPWR against the states' booking: STA 1.243 pW, SPICE 1.243 pW, error 4.84e-07 pW against 0.06213 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- inputiso0n_1 A=0 SLEEP_B=0: 0.6002 pW
- inputiso0n_1 A=0 SLEEP_B=1: 0.6502 pW
- inputiso0n_1 A=1 SLEEP_B=0: 0.6371 pW
- inputiso0p_1 A=0 SLEEP=0: 0.6919 pW
- inputiso1p_1 A=0 SLEEP=0: 0.7042 pW
- inputiso1p_1 A=0 SLEEP=1: 0.2972 pW
- isobufsrc_1 A=0 SLEEP=0: 0.6498 pW
- isobufsrc_1 A=0 SLEEP=1: 0.6488 pW
- isobufsrc_4 A=1 SLEEP=1: 0.696 pW
- isobufsrc_8 A=0 SLEEP=0: 0.6096 pW
