# Proof at ss_n40C_1v60

Run: `utdrip proof, 2026-12-20 03:08 UTC`

OpenSTA reads the characterisation library and one rail view per supply pin, applies each vector of proof/vectors.csv with set_case_analysis, and reports the leakage of every instance of proof/lpflow_cells.v. A separate ngspice session for each instance holds the same cell from build/extracted and books it by the device split. The sum of the views must meet max(5% of SPICE, 1 pW) against the SPICE total, and each view max(5%, 0.01 fW) against the power booked to its pin, or max(5%, 1 fW) where that share is a gmin upper bound. Powers are in pW.

| library | file |
| --- | --- |
| unsplit | build/lib/ss_n40C_1v60/utdrip_lpflow_ss_n40C_1v60.lib |
| VPWR | build/proof/ss_n40C_1v60/view_VPWR.lib |
| KAPWR | build/proof/ss_n40C_1v60/view_KAPWR.lib |
| LOWLVPWR | build/proof/ss_n40C_1v60/view_LOWLVPWR.lib |

## Instances

| vector | instance | state | STA, sum of views | SPICE | error | allowed | verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | -4.266e-07 | 1 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | -5.053e-08 | 1 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.208 | -8.23e-07 | 1 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | 2.198e-07 | 1 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v1 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -4.407e-07 | 1 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -1.523e-07 | 1 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -2.699e-07 | 1 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v2 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | -2.509e-11 | 1 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -7.981e-07 | 1 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -2.369e-08 | 1 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v3 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | 1.16e-07 | 1 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | -3.907e-08 | 1 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.053 | 1.104e-07 | 1 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | -2.223e-07 | 1 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |
| v4 | clkinvkapwr_2 | A=0 | 5.722e-06 | 5.722e-06 | -1.286e-13 | 1 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | -4.407e-07 | 1 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | -2.509e-11 | 1 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98 | 6.98 | -1.523e-07 | 1 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | 2.95e-07 | 1 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | -1.135e-07 | 1 | pass |
| v5 | clkinvkapwr_2 | A=1 | 1.231 | 1.231 | -5.725e-07 | 1 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | -2.577e-08 | 1 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | -4.5e-08 | 1 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.208 | -7.981e-07 | 1 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | -3.085e-08 | 1 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | -1.481e-07 | 1 | pass |

## Rail views

| vector | instance | state | view | STA | SPICE booked | error | allowed | verdict |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| v0 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.286e-13 | 0.001 | pass |
| v0 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | VPWR | 0.9497 | 0.9497 | -5.053e-08 | 0.04748 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.515e-07 | 0.08208 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | 2.198e-07 | 0.07389 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v1 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v1 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.407e-07 | 0.08208 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 2.242e-08 | 0.02071 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -2.699e-07 | 0.08041 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v2 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.286e-13 | 0.001 | pass |
| v2 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -3.957e-10 | 6.84e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | VPWR | 1.478 | 1.478 | -2.369e-08 | 0.07389 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v3 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v3 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 8.381e-09 | 0.02071 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | VPWR | 0.4104 | 0.4104 | -3.907e-08 | 0.02052 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 1.642 | 1.362e-07 | 0.08208 | pass |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | VPWR | 1.608 | 1.608 | -2.223e-07 | 0.08041 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |
| v4 | clkinvkapwr_2 | A=0 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | clkinvkapwr_2 | A=0 | KAPWR | 5.722e-06 | 5.722e-06 | -1.286e-13 | 0.001 | pass |
| v4 | clkinvkapwr_2 | A=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | VPWR | 1.642 | 1.642 | -4.407e-07 | 0.08208 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | VPWR | 0.001368 | 0.001368 | -3.957e-10 | 6.84e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | VPWR | 0.4143 | 0.4143 | 2.242e-08 | 0.02071 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | VPWR | 1.478 | 1.478 | 2.95e-07 | 0.07389 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | VPWR | 0.9706 | 0.9706 | -1.135e-07 | 0.04853 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | LOWLVPWR | 2.876e-06 | 2.876e-06 | -2.626e-13 | 0.001 | pass |
| v5 | clkinvkapwr_2 | A=1 | VPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 1.231 | -5.725e-07 | 0.06156 | pass |
| v5 | clkinvkapwr_2 | A=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | VPWR | 0.4111 | 0.4111 | -2.577e-08 | 0.02056 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | VPWR | 0.9497 | 0.9497 | -4.5e-08 | 0.04748 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | VPWR | 1.642 | 1.642 | -4.266e-07 | 0.08208 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 6.566 | -3.715e-07 | 0.3283 | pass |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | VPWR | 1.608 | 1.608 | -3.085e-08 | 0.08039 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | LOWLVPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | VPWR | 0.9706 | 0.9706 | -1.149e-07 | 0.04853 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | KAPWR | 0 | 0 | 0 | 1e-05 | pass |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | LOWLVPWR | 0.4104 | 0.4104 | -3.316e-08 | 0.02052 | pass |

## Worst cases

- Instance bound: v0 isobufsrckapwr_16 (A=0 SLEEP=1) total: STA 8.208 pW, SPICE 8.208 pW, error -8.23e-07 pW against 1 pW.
- Rail views: v1 clkinvkapwr_2 (A=1) KAPWR: STA 1.231 pW, SPICE 1.231 pW, error -5.725e-07 pW against 0.06156 pW.

## Below the instance floor

States whose SPICE total is under 1 pW, where the instance bound is the floor and the rail views carry the proof.

- lpflow_clkinvkapwr_2 A=0: 5.722e-06 pW
- lpflow_inputiso1p_1 A=0 SLEEP=0: 0.4104 pW
- lpflow_inputiso1p_1 A=0 SLEEP=1: 0.001368 pW
- lpflow_inputiso1p_1 A=1 SLEEP=0: 0.9497 pW
- lpflow_inputiso1p_1 A=1 SLEEP=1: 0.9497 pW
- lpflow_isobufsrc_4 A=1 SLEEP=0: 0.4111 pW
- lpflow_isobufsrc_4 A=1 SLEEP=1: 0.4143 pW
- lpflow_lsbuf_lh_isowell_tap_1 A=0: 0.9706 pW

## What report_power leaves out

report_power on the library itself, unsplit, against the SPICE total. OpenSTA counts only leakage groups on primary_power pins, so the share booked to a backup_power pin (KAPWR) is dropped, and a cell with no counted group is given its cell_leakage_power.

| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| v0 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v0 | isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 | 4.266e-07 | 0 |
| v0 | inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 | 5.053e-08 | 0 |
| v0 | isobufsrckapwr_16 | A=0 SLEEP=1 | 1.642 | 8.208 | 6.566 | 6.566 |
| v0 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 | -2.198e-07 | 0 |
| v0 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v1 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v1 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 4.407e-07 | 0 |
| v1 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | 4.5e-08 | 0 |
| v1 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.4143 | 6.98 | 6.566 | 6.566 |
| v1 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 | 2.699e-07 | 0 |
| v1 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v2 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v2 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | 2.577e-08 | 0 |
| v2 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 2.509e-11 | 0 |
| v2 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.642 | 8.208 | 6.566 | 6.566 |
| v2 | inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 | 2.369e-08 | 0 |
| v2 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v3 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v3 | isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 | -1.16e-07 | 0 |
| v3 | inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 | 3.907e-08 | 0 |
| v3 | isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4111 | 2.053 | 1.642 | 1.642 |
| v3 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 | 2.223e-07 | 0 |
| v3 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
| v4 | clkinvkapwr_2 | A=0 | 0.6156 | 5.722e-06 | -0.6156 | 5.722e-06 |
| v4 | isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 | 4.407e-07 | 0 |
| v4 | inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 | 2.509e-11 | 0 |
| v4 | isobufsrckapwr_16 | A=1 SLEEP=1 | 0.4143 | 6.98 | 6.566 | 6.566 |
| v4 | inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 | -2.95e-07 | 0 |
| v4 | lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 | 6.262e-08 | 0 |
| v5 | clkinvkapwr_2 | A=1 | 0.6156 | 1.231 | 0.6156 | 1.231 |
| v5 | isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 | 2.577e-08 | 0 |
| v5 | inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 | 4.5e-08 | 0 |
| v5 | isobufsrckapwr_16 | A=0 SLEEP=0 | 1.642 | 8.208 | 6.566 | 6.566 |
| v5 | inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 | 3.085e-08 | 0 |
| v5 | lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.381 | 1.721e-07 | 0 |
