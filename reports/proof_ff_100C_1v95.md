# Proof at ff_100C_1v95

Run: `utdrip proof, 2026-12-20 03:08 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session for each instance holds the same cell from build/extracted and books it by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 0.01 fW) against the power booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/ff_100C_1v95/char.lib |
| VPWR | build/proof/ff_100C_1v95/view_VPWR.lib |
| KAPWR | build/proof/ff_100C_1v95/view_KAPWR.lib |
| LOWLVPWR | build/proof/ff_100C_1v95/view_LOWLVPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | -0.01903 | 99.11 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 105.1 | -0.0001113 | 5.254 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8005 | 8005 | -0.07686 | 400.3 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1391 | -0.01128 | 69.55 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.006551 | 54.36 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.01425 | 71.56 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -0.0004919 | 9.21 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -0.0008079 | 8.533 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9409 | 9410 | -0.08435 | 470.5 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 543.8 | -0.002675 | 27.19 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.006439 | 75.72 | pass |
| v2 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | -0.004623 | 54.34 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -0.0002355 | 7.429 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.09584 | 490.2 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1636 | -0.01144 | 81.79 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.006551 | 54.36 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.01425 | 71.56 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | -0.008108 | 79.42 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 580.5 | -0.004773 | 29.03 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 3803 | 3803 | -0.02345 | 190.1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 480.9 | -0.001967 | 24.04 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.006439 | 75.72 | pass |
| v4 | clkinvkapwr_2 | A=0 | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | -0.0004919 | 9.21 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | -0.0002355 | 7.429 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 9409 | 9410 | -0.08435 | 470.5 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1247 | -0.01156 | 62.36 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | -0.006551 | 54.36 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1431 | 1431 | -0.01425 | 71.56 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | -0.004623 | 54.34 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | -0.0008079 | 8.533 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9803 | -0.09584 | 490.2 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 572.8 | -0.002229 | 28.64 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | -0.006439 | 75.72 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -1.683e-05 | 99.11 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 105.1 | 105.1 | 2.012e-05 | 5.254 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -3.143e-05 | 9.21 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 7821 | 7821 | -0.0003276 | 391 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1391 | 1391 | -0.0001513 | 69.55 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0001995 | 51.77 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | 9.855e-06 | 71.56 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -3.142e-05 | 9.21 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.649e-05 | 8.533 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0002532 | 79.42 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | -0.0001973 | 391 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 543.8 | 543.8 | -4.041e-05 | 27.19 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -9.296e-05 | 51.78 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.0001296 | 54.34 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -1.873e-05 | 7.429 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -1.683e-05 | 99.11 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.0007689 | 391 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1636 | 1636 | -0.0003024 | 81.79 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0001995 | 51.77 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | 9.855e-06 | 71.56 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0002529 | 79.42 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 580.5 | 580.5 | -2.052e-05 | 29.03 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.0001296 | 54.34 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2716 | 2716 | 0.0001885 | 135.8 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 480.9 | 480.9 | 3.192e-05 | 24.04 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -9.296e-05 | 51.78 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 101.4 | 1.457e-05 | 5.07 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 184.2 | 184.2 | -3.142e-05 | 9.21 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 148.6 | 148.6 | -1.873e-05 | 7.429 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 1588 | 1588 | -0.0002532 | 79.42 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 7821 | -0.0001973 | 391 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1247 | 1247 | -0.000429 | 62.36 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 1035 | 1035 | -0.0001995 | 51.77 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 51.87 | 51.87 | -8.425e-06 | 2.593 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1431 | 1431 | 9.855e-06 | 71.56 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 1087 | 1087 | 0.0001296 | 54.34 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 170.7 | 170.7 | -1.649e-05 | 8.533 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1982 | 1982 | -1.683e-05 | 99.11 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 7821 | -0.0007689 | 391 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 572.8 | 572.8 | 5.31e-06 | 28.64 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 1036 | 1036 | -9.296e-05 | 51.78 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 478.9 | 478.9 | -2.693e-06 | 23.94 | pass |

## Worst cases

- Instance bound: v1 clkinvkapwr_2 (A=1) total: STA 1431 pW, SPICE 1431 pW, error -0.01425 pW against 71.56 pW.
- Rail views: v4 inputisolatch_1 (D=0 SLEEP_B=1 Q=0) VPWR: STA 1247 pW, SPICE 1247 pW, error -0.000429 pW against 62.36 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- none

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 766.3 | 101.4 | -664.9 | 101.4 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 | 0.01903 | 0 |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 105.1 | 0.0001113 | 0 |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 184.2 | 8005 | 7821 | 7821 |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1391 | 0.01128 | 0 |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | 0.006517 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 766.3 | 1431 | 664.9 | 1431 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | 0.0004919 | 0 |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | 0.0008079 | 0 |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1588 | 9410 | 7821 | 7821 |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 543.8 | 0.002675 | 0 |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | 0.006493 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 766.3 | 101.4 | -664.9 | 101.4 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.004623 | 0 |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | 0.0002355 | 0 |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1982 | 9803 | 7821 | 7821 |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1636 | 0.01144 | 0 |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | 0.006517 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 766.3 | 1431 | 664.9 | 1431 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 | 0.008108 | 0 |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 580.5 | 0.004773 | 0 |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 1087 | 3803 | 2716 | 2716 |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 480.9 | 0.001967 | 0 |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | 0.006493 | 0 |
| v4 | clkinvkapwr_2 | A=0 | 766.3 | 101.4 | -664.9 | 101.4 |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 | 0.0004919 | 0 |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 | 0.0002355 | 0 |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 1588 | 9410 | 7821 | 7821 |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1247 | 0.01156 | 0 |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1087 | 0.006517 | 0 |
| v5 | clkinvkapwr_2 | A=1 | 766.3 | 1431 | 664.9 | 1431 |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 | 0.004623 | 0 |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 | 0.0008079 | 0 |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1982 | 9803 | 7821 | 7821 |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 572.8 | 0.002229 | 0 |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1514 | 0.006493 | 0 |
