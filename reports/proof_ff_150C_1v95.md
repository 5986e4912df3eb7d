# Proof at ff_150C_1v95, model extrapolation

Run: `utdrip proof, 2026-12-21 13:22 UTC`

OpenSTA reads the characterisation library, each library released here and one rail view per supply pin, applies each vector of proof/hot_vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/hot_cells.v. The reference is a separate ngspice session for each cell, built by the proof from the same netlist and build/extracted with one source per pin, which solves every state the vectors walk the cell in, once with node 0 at ground and once at the supply level. A combinational cell is read at its plain operating point, a stored level after a held release. It takes the instance total from the ground side (VGND and VNB), reads each supply from its own source and splits VPB among the supplies by the saved bulk currents of the p-channel devices in it. The sum of the views, and report_power on the characterisation library and on each released library, must each meet max(5% of SPICE, 1 pW) against the reference total. Each view must meet max(5%, 1 fW) against the reference's reading of its rail, and max(5%, 0.01 fW) against the power the states run booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_150C_1v95/char.lib |
| VPWR | build/proof/ff_150C_1v95/view_VPWR.lib |
| KAPWR | build/proof/ff_150C_1v95/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_150C_1v95/view_LOWLVPWR.lib |
| written named | build/lib/ff_150C_1v95/utdrip_lpflow_ff_150C_1v95.lib |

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
| alone_corner | ss_n40C_1v60 |
| gmin | 1e-18 |

22 of the 22 states walked converged and held every output at its level, in one session for each of the 6 cells.
The largest difference between the device bulk currents and I(VPB) was -3.22e-19 A (I(VPB) 2.074e-10 A), and between the supply side and the ground side 9.62e-05 pW (ground side 2635 pW).

## Instances

| vector | instance | state | STA, sum of views | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 960.3 | 960.3 | -5.224e-05 | 48.01 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.461e+05 | 1.461e+05 | -0.03498 | 7303 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.244e+04 | 2.244e+04 | -0.005625 | 1122 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004142 | 731.3 | pass |
| v1 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.02438 | 8740 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6628 | 6628 | -0.0009019 | 331.4 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.002303 | 1160 | pass |
| v2 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.008663 | 8974 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.379e+04 | 2.379e+04 | 0.003511 | 1189 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004142 | 731.3 | pass |
| v3 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.137e+04 | 3.137e+04 | 0.003288 | 1569 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 9753 | 9753 | -8.372e-05 | 487.7 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.458e+04 | 5.458e+04 | 0.002292 | 2729 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5806 | 5806 | 0.0004606 | 290.3 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.002303 | 1160 | pass |
| v4 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.02438 | 8740 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.167e+04 | 2.167e+04 | 0.003242 | 1083 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004142 | 731.3 | pass |
| v5 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.008663 | 8974 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7481 | 7481 | -0.0005302 | 374.1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.002303 | 1160 | pass |

## Unmodified library against the reference

report_power on the combined characterisation library as written, which holds every cell characterised here, released or not, held to the same instance bound.

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 960.3 | 960.3 | -5.224e-05 | 48.01 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.461e+05 | 1.461e+05 | -0.03787 | 7303 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.244e+04 | 2.244e+04 | -0.005625 | 1122 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v1 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.01728 | 8740 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6628 | 6628 | -0.0009019 | 331.4 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |
| v2 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.01176 | 8974 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.379e+04 | 2.379e+04 | 0.003511 | 1189 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v3 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.137e+04 | 3.137e+04 | 0.003288 | 1569 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 9753 | 9753 | -8.372e-05 | 487.7 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.458e+04 | 5.458e+04 | 0.001392 | 2729 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5806 | 5806 | 0.0004606 | 290.3 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |
| v4 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.01728 | 8740 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.167e+04 | 2.167e+04 | 0.003242 | 1083 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v5 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.01176 | 8974 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7481 | 7481 | -0.0005302 | 374.1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |

## Written libraries against the reference

report_power on each library released at this corner, read as written with the same case analysis, on the proof netlist less the instances of cells the library does not hold, held to the same instance bound (build/lib/ff_150C_1v95/utdrip_lpflow_ff_150C_1v95.lib).

| vector | instance | state | report_power | reference | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 960.3 | 960.3 | -5.224e-05 | 48.01 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.461e+05 | 1.461e+05 | -0.03787 | 7303 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.244e+04 | 2.244e+04 | -0.005625 | 1122 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v1 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.01728 | 8740 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6628 | 6628 | -0.0009019 | 331.4 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |
| v2 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.01176 | 8974 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.379e+04 | 2.379e+04 | 0.003511 | 1189 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v3 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.137e+04 | 3.137e+04 | 0.003288 | 1569 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 9753 | 9753 | -8.372e-05 | 487.7 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 5.458e+04 | 5.458e+04 | 0.001392 | 2729 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5806 | 5806 | 0.0004606 | 290.3 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |
| v4 | clkinvkapwr_2 | A=0 | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 | 0.0001128 | 131.7 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e+05 | 1.748e+05 | -0.01728 | 8740 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.167e+04 | 2.167e+04 | 0.003242 | 1083 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1.463e+04 | 1.463e+04 | 0.004373 | 731.3 | pass |
| v5 | clkinvkapwr_2 | A=1 | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e+05 | 1.795e+05 | -0.01176 | 8974 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7481 | 7481 | -0.0005302 | 374.1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 2.32e+04 | 2.32e+04 | 0.001443 | 1160 | pass |

## Rail views against the reference

| vector | instance | state | view | STA | reference | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 960.3 | 960.3 | -5.164e-05 | 48.01 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.855e-05 | 131.7 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.035 | 7172 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 2.244e+04 | 2.244e+04 | -0.005629 | 1122 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.004222 | 710.2 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.941e-05 | 21.1 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.657e-05 | 131.7 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.003298 | 1569 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.02768 | 7172 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 6628 | 6628 | -0.0009021 | 331.4 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.003116 | 710.4 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.0008126 | 449.4 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 1715 | 1715 | 0.0001229 | 85.74 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.434e+05 | 1.434e+05 | -0.008026 | 7172 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 2.379e+04 | 2.379e+04 | 0.003512 | 1189 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.004222 | 710.2 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.941e-05 | 21.1 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.003291 | 1569 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 9753 | 9753 | -8.372e-05 | 487.7 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 4.152e+04 | 4.152e+04 | 0.0001633 | 2076 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 5806 | 5806 | 0.000461 | 290.3 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.003116 | 710.4 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.0008126 | 449.4 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.342e-05 | 37.73 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.657e-05 | 131.7 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 1715 | 1715 | 0.0001229 | 85.74 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.003298 | 1569 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.02768 | 7172 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 2.167e+04 | 2.167e+04 | 0.003243 | 1083 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.004222 | 710.2 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.941e-05 | 21.1 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.002129 | 652.9 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1884 | 1884 | -0.0001207 | 94.19 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.0006371 | 1802 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.434e+05 | 1.434e+05 | -0.008026 | 7172 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 7481 | 7481 | -0.0005303 | 374.1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.003116 | 710.4 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 0.001 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.0008126 | 449.4 | pass |

## Rail views against the states' booking

| vector | instance | state | view | STA | states booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.34e-05 | 37.73 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.00064 | 1802 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 960.3 | 960.3 | -5.16e-05 | 48.01 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.7e-05 | 131.7 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.035 | 7172 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 2.244e+04 | 2.244e+04 | -0.00566 | 1122 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.00422 | 710.2 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.94e-05 | 21.1 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.7e-05 | 131.7 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1884 | 1884 | -0.000121 | 94.19 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.00329 | 1569 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.0277 | 7172 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 6628 | 6628 | -0.000902 | 331.4 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.00312 | 710.4 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.000813 | 449.4 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.34e-05 | 37.73 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.00213 | 652.9 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.00064 | 1802 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.434e+05 | 1.434e+05 | -0.008 | 7172 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 2.379e+04 | 2.379e+04 | 0.0034 | 1189 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.00422 | 710.2 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.94e-05 | 21.1 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.00329 | 1569 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 9753 | 9753 | -8.4e-05 | 487.7 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.00213 | 652.9 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 4.152e+04 | 4.152e+04 | 0.00016 | 2076 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 5806 | 5806 | 0.000461 | 290.3 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.00312 | 710.4 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.000813 | 449.4 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 754.6 | 754.6 | 2.34e-05 | 37.73 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 2635 | 2635 | 1.7e-05 | 131.7 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 1715 | 1715 | 0.000123 | 85.74 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.137e+04 | 3.137e+04 | 0.00329 | 1569 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.434e+05 | 1.434e+05 | -0.0277 | 7172 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 2.167e+04 | 2.167e+04 | 0.00324 | 1083 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1.42e+04 | 1.42e+04 | 0.00422 | 710.2 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 422 | 422 | -7.94e-05 | 21.1 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 2.673e+04 | 2.673e+04 | -0.00213 | 1336 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1.306e+04 | 1.306e+04 | 0.00213 | 652.9 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 1884 | 1884 | -0.000121 | 94.19 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 3.604e+04 | 3.604e+04 | -0.00064 | 1802 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.434e+05 | 1.434e+05 | -0.008 | 7172 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 7481 | 7481 | -0.00053 | 374.1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1.421e+04 | 1.421e+04 | 0.00312 | 710.4 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 8987 | 8987 | -0.000813 | 449.4 | pass |

## Worst cases

- Instance: v0 lsbuf_lh_isowell_tap_1 (A=0) total against the reference: STA 1.463e+04 pW, SPICE 1.463e+04 pW, error 0.004142 pW against 731.3 pW.
- Unmodified library: v0 lsbuf_lh_isowell_tap_1 (A=0) unmodified against the reference: STA 1.463e+04 pW, SPICE 1.463e+04 pW, error 0.004373 pW against 731.3 pW.
- Written library: v0 lsbuf_lh_isowell_tap_1 (A=0) written against the reference: STA 1.463e+04 pW, SPICE 1.463e+04 pW, error 0.004373 pW against 731.3 pW.
- View against the reference: v0 lsbuf_lh_isowell_tap_1 (A=0) VPWR against the reference: STA 1.42e+04 pW, SPICE 1.42e+04 pW, error 0.004222 pW against 710.2 pW.
- View against the states' booking: v0 lsbuf_lh_isowell_tap_1 (A=0) VPWR against the states' booking: STA 1.42e+04 pW, SPICE 1.42e+04 pW, error 0.00422 pW against 710.2 pW.

## Below the instance floor

States whose reference total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none
