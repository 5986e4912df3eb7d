# Proof at tt_025C_1v80

Run: `utdrip proof, 2026-12-20 03:08 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session for each instance holds the same cell from build/extracted and books it by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 0.01 fW) against the power booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/proof/tt_025C_1v80/char.lib |
| VPWR | build/proof/tt_025C_1v80/view_VPWR.lib |
| KAPWR | build/proof/tt_025C_1v80/view_KAPWR.lib |
| LOWLVPWR | build/proof/tt_025C_1v80/view_LOWLVPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | -8.653e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.254 | -2.117e-07 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 54.53 | 54.53 | -7.592e-06 | 2.727 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.087 | -9.823e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -7.791e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | -5.216e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -8.18e-08 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.992e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | -8.092e-06 | 2.337 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.22 | 7.22 | -3.793e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.388e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -1.883e-08 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | -8.364e-06 | 2.728 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.156 | -3.677e-07 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -7.791e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | -5.216e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | -3.126e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.817 | -2.357e-07 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 16.04 | 16.04 | -1.799e-06 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.217 | 3.101e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 0.1094 | 0.1094 | 3.226e-08 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | -8.18e-08 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | -1.883e-08 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 46.74 | -6.835e-06 | 2.337 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.075 | -5.261e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | -7.791e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 8.121 | 8.121 | -5.216e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | 5.388e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | -2.992e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 54.56 | -8.364e-06 | 2.728 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.177 | -5.287e-07 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | -7.539e-07 | 1 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -6.755e-07 | 0.5516 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 4.254 | 4.254 | -2.065e-07 | 0.2127 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -7.09e-08 | 0.5503 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.53 | 43.53 | -6.733e-06 | 2.176 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 8.087 | 8.087 | -8.298e-07 | 0.4044 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | -6.619e-07 | 0.3143 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | -3.792e-07 | 0.4061 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -5.271e-08 | 0.5503 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -5.49e-09 | 0.2129 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -5.395e-07 | 0.1604 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | -6.727e-06 | 2.176 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 7.22 | 7.22 | -2.941e-07 | 0.361 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | 8.729e-09 | 0.3143 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 1.013e-07 | 0.217 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | -1.574e-08 | 0.01767 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -6.755e-07 | 0.5516 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | -6.739e-06 | 2.176 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 8.156 | 8.156 | -2.151e-07 | 0.4078 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | -6.619e-07 | 0.3143 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | -3.792e-07 | 0.4061 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | -2.402e-07 | 0.1604 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 2.817 | 2.817 | -1.882e-07 | 0.1409 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 1.013e-07 | 0.217 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 11.7 | 11.7 | -1.663e-06 | 0.5851 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 7.217 | 7.217 | 3.787e-07 | 0.3609 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | 8.729e-09 | 0.3143 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 0.1094 | 3.226e-08 | 0.00547 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 11.01 | 11.01 | -5.271e-08 | 0.5503 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.3534 | 0.3534 | -1.574e-08 | 0.01767 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 3.208 | 3.208 | 7.101e-07 | 0.1604 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 43.53 | -6.727e-06 | 2.176 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 8.075 | 8.075 | -3.735e-07 | 0.4037 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 6.286 | 6.286 | -6.619e-07 | 0.3143 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 0.05523 | 0.05523 | -3.989e-09 | 0.002762 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 8.121 | -3.792e-07 | 0.4061 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 4.341 | 4.341 | 1.013e-07 | 0.217 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 4.257 | 4.257 | -5.49e-09 | 0.2129 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 11.03 | 11.03 | -6.755e-07 | 0.5516 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 43.53 | -6.739e-06 | 2.176 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 7.177 | 7.177 | -4.575e-07 | 0.3589 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 6.286 | 6.286 | 8.729e-09 | 0.3143 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 2.708 | 2.708 | -6.494e-07 | 0.1354 | pass |

## Worst cases

- Instance bound: v1 isobufsrckapwr_16 (A=1 SLEEP=1) total: STA 46.74 pW, SPICE 46.74 pW, error -8.092e-06 pW against 2.337 pW.
- Rail views: v0 clkinvkapwr_2 (A=0) KAPWR: STA 0.1094 pW, SPICE 0.1094 pW, error 3.226e-08 pW against 0.00547 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_clkinvkapwr_2 A=0: 0.1094 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.3534 pW

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 4.115 | 0.1094 | -4.006 | 0.1094 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 | 8.653e-07 | 0 |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.254 | 2.117e-07 | 0 |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 11.01 | 54.53 | 43.53 | 43.53 |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.087 | 9.823e-07 | 0 |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.067e-07 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 4.115 | 8.121 | 4.006 | 8.121 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | 8.18e-08 | 0 |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | 2.992e-08 | 0 |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 3.208 | 46.74 | 43.53 | 43.53 |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.22 | 7.22 | 3.793e-07 | 0 |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | 1.184e-06 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 4.115 | 0.1094 | -4.006 | 0.1094 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | -5.388e-08 | 0 |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | 1.883e-08 | 0 |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 11.03 | 54.56 | 43.53 | 43.53 |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.156 | 3.677e-07 | 0 |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.067e-07 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 4.115 | 8.121 | 4.006 | 8.121 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 | 3.126e-07 | 0 |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.817 | 2.357e-07 | 0 |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 4.341 | 16.04 | 11.7 | 11.7 |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.217 | -3.101e-07 | 0 |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | 1.184e-06 | 0 |
| v4 | clkinvkapwr_2 | A=0 | 4.115 | 0.1094 | -4.006 | 0.1094 |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 | 8.18e-08 | 0 |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 | 1.883e-08 | 0 |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 3.208 | 46.74 | 43.53 | 43.53 |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.075 | 5.261e-07 | 0 |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.341 | 9.067e-07 | 0 |
| v5 | clkinvkapwr_2 | A=1 | 4.115 | 8.121 | 4.006 | 8.121 |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 | -5.388e-08 | 0 |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 | 2.992e-08 | 0 |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 11.03 | 54.56 | 43.53 | 43.53 |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.177 | 5.287e-07 | 0 |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 8.993 | 1.184e-06 | 0 |
