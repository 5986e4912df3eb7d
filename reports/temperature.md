# Temperature study

Run: `utdrip temperature -j 2, 2026-12-21 13:10 UTC`

Every figure above 125 C is a model extrapolation, because the models are used there past the highest temperature they are trusted at.

Each process is swept at its own supply from 175 C down to -40 C in 5 C steps, in one ngspice session per cell. The states of a combinational cell are swept with `dc temp 175 -40 -5` from the plain operating point at 175 C. The states of lpflow_inputisolatch_1 are swept with `dc Vhold 1 0 -0.0625 temp 175 -40 -5`, so at every step the storage nodes and Q are held at the named level through 1000 ohm and released in 16 steps, starting from the previous step's solution. Every step is checked as an observation of the states stage is and booked as the states are. A sweep whose log block reports any convergence message is split in halves that are run again, down to single steps, so no step is taken from a block with a message. A step still rejected then is measured again alone from the settle starts of the states stage (the free nodes that hold no stored level started low, then high, while the stored levels are held, and released), and the first start that converges and keeps every level stands. A step rejected from both is named and never interpolated over. Nothing of this study is written to Liberty.

This run took the study sample alone. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. A corner is compared with the sweeps of the cells of the libraries characterised there.

| process | model file | VDD (V) | gmin (S) | reltol | vntol (V) | abstol (A) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| tt 1.80 V | tt_025C_1v80.spice | 1.8 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |
| ss 1.60 V | ss_n40C_1v60.spice | 1.6 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |
| ff 1.95 V | ff_100C_1v95.spice | 1.95 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |

Every session runs one ngspice thread with itl1 = 500 and itl2 = 500, or itl2 = 10000 in a cell with a stored level. The 59 sessions of 30 cell sweeps took 337.3 s wall.

## Activation energy and the 150 C ratio

The energy comes from a least-squares line of ln P against 1/T over the accepted steps from -40 to 125 C, and is given only where that line reaches R² ≥ 0.99. The ratio is the 150 C figure over the extrapolation to 150 C of a line fitted from 100 to 125 C alone.

### tt 1.80 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.598 | 0.9999 | 1.465e-10 | 1.094 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | no single energy | 0.5156 | 1.03e-09 | 1.144 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.5729 | 1.435e-09 | 1.166 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.5501 | 6.96e-10 | 1.349 | 6 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.8234 | 1.58e-09 | 1.123 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.6365 | 1.798e-09 | 1.049 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.6256 | 5.718e-10 | 1.162 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9477 | 3.707e-10 | 1.179 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.6363 | 3.475e-10 | 1.258 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.6353 | 3.158e-10 | 1.285 | 6 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | no single energy | 0.5437 | 6.652e-09 | 1.155 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | no single energy | 0.5369 | 5.913e-09 | 1.178 | 3 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | no single energy | 0.7382 | 3.983e-09 | 1.146 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | no single energy | 0.5466 | 7.015e-09 | 1.132 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | no single energy | 0.5750 | 1.408e-09 | 1.148 | 7 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | no single energy | 0.6662 | 1.026e-09 | 1.203 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | no single energy | 0.5696 | 1.408e-09 | 1.148 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | no single energy | 0.5940 | 1.442e-09 | 1.159 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | no single energy | 0.6655 | 1.007e-09 | 1.209 | 6 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | no single energy | 0.6629 | 1.148e-09 | 1.193 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | no single energy | 0.7437 | 1.671e-09 | 1.161 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | no single energy | 0.7059 | 1.976e-09 | 1.174 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | no single energy | 0.7437 | 1.671e-09 | 1.161 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | no single energy | 0.7059 | 1.976e-09 | 1.174 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.5862 | 5.269e-10 | 1.152 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.5654 | 3.134e-10 | 1.271 | 6 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.6974 | 4.355e-10 | 1.179 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.5207 | 5.326e-10 | 1.181 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | no single energy | 0.6301 | 5.352e-10 | 1.163 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | no single energy | 0.6301 | 5.352e-10 | 1.163 | 1 |
| lpflow_bleeder_1 | SHORT=0 | no single energy | 0.9891 | 8.31e-11 | 1.017 | 1 |
| lpflow_bleeder_1 | SHORT=1 | -0.016 | 0.9970 | 7.722e-05 | 0.999 | 1 |

### ss 1.60 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | no single energy | 0.9852 | 4.834e-11 | 1.046 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | no single energy | 0.5024 | 2.309e-10 | 1.153 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.5924 | 2.992e-10 | 1.210 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.5904 | 2.78e-10 | 1.227 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.8430 | 6.628e-10 | 1.153 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.6390 | 6.621e-10 | 1.034 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.5672 | 1.983e-10 | 1.080 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9720 | 2.22e-10 | 1.153 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.6311 | 1.915e-10 | 1.233 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.6310 | 1.912e-10 | 1.233 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | no single energy | 0.5173 | 1.123e-09 | 1.209 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | no single energy | 0.5159 | 1.102e-09 | 1.214 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | no single energy | 0.7335 | 1.231e-09 | 1.174 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | no single energy | 0.5154 | 1.486e-09 | 1.138 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | no single energy | 0.5526 | 5.407e-10 | 1.099 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | no single energy | 0.6453 | 4.887e-10 | 1.198 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | no single energy | 0.5492 | 5.496e-10 | 1.093 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | no single energy | 0.5566 | 5.412e-10 | 1.104 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | no single energy | 0.6453 | 4.886e-10 | 1.198 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | no single energy | 0.6447 | 5.16e-10 | 1.191 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | no single energy | 0.7517 | 6.922e-10 | 1.182 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | no single energy | 0.7249 | 7.761e-10 | 1.188 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | no single energy | 0.7517 | 6.922e-10 | 1.182 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | no single energy | 0.7249 | 7.761e-10 | 1.188 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.5639 | 1.993e-10 | 1.075 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.5589 | 1.898e-10 | 1.080 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.6909 | 2.055e-10 | 1.213 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.5185 | 2.422e-10 | 1.129 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | no single energy | 0.6052 | 2.041e-10 | 1.130 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | no single energy | 0.6052 | 2.041e-10 | 1.130 | 1 |
| lpflow_bleeder_1 | SHORT=0 | no single energy | 0.9839 | 5.892e-11 | 1.033 | 1 |
| lpflow_bleeder_1 | SHORT=1 | -0.017 | 0.9975 | 2.593e-05 | 0.998 | 1 |

### ff 1.95 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.531 | 1.0000 | 7.546e-10 | 1.024 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | no single energy | 0.7017 | 2.673e-08 | 0.984 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.7140 | 3.604e-08 | 0.990 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.5948 | 2.635e-09 | 1.296 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.8597 | 1.306e-08 | 1.068 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.7722 | 3.137e-08 | 0.980 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.7498 | 9.753e-09 | 1.012 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9440 | 1.715e-09 | 1.072 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.7352 | 1.884e-09 | 1.083 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.7315 | 9.603e-10 | 1.155 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | no single energy | 0.7101 | 1.795e-07 | 0.988 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | no single energy | 0.6984 | 1.461e-07 | 0.993 | 3 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | no single energy | 0.8052 | 5.458e-08 | 1.041 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | no single energy | 0.7159 | 1.748e-07 | 0.986 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | no single energy | 0.7604 | 2.244e-08 | 1.021 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | no single energy | 0.7759 | 6.628e-09 | 1.053 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | no single energy | 0.7263 | 2.167e-08 | 1.002 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | no single energy | 0.7993 | 2.379e-08 | 1.044 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | no single energy | 0.7727 | 5.806e-09 | 1.065 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | no single energy | 0.7719 | 7.481e-09 | 1.052 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | no single energy | 0.8047 | 1.463e-08 | 1.050 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | no single energy | 0.7710 | 2.32e-08 | 1.030 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | no single energy | 0.8047 | 1.463e-08 | 1.050 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | no single energy | 0.7710 | 2.32e-08 | 1.030 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.7285 | 9.403e-09 | 1.000 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.6695 | 9.929e-10 | 1.229 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.7843 | 2.33e-09 | 1.074 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.6974 | 6.957e-09 | 1.000 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | no single energy | 0.7180 | 6.132e-09 | 1.004 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | no single energy | 0.7180 | 6.132e-09 | 1.004 | 1 |
| lpflow_bleeder_1 | SHORT=0 | 0.584 | 0.9970 | 1.395e-10 | 1.146 | 1 |
| lpflow_bleeder_1 | SHORT=1 | -0.018 | 0.9934 | 0.0001438 | 0.997 | 1 |

## Rejected steps

- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, -25 C: not converged: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more; settle_low: stored level lost: Q at 1.8 V, expected 0 V; settle_high: stored level lost: Q at 1.8 V, expected 0 V

## Steps measured again from a settle start

- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, -40 C: settle_high, 1.079e-11 W
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, -35 C: settle_high, 4.048e-12 W
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, -35 C: settle_high, 2.699e-12 W

## Halved sweeps

- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_4 A=0 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputiso1p_1 A=1 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrckapwr_16 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrckapwr_16 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, -20 to -30 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=0 SLEEP_B=0 Q=0, -20 to -25 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, lpflow_isobufsrc_1 A=0 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, lpflow_isobufsrckapwr_16 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, lpflow_isobufsrckapwr_16 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more

## Leakage that falls as temperature rises

A state is listed where its figure drops by more than 1% between neighbouring accepted steps. Neighbouring drops are joined into one span.

- tt 1.80 V, lpflow_bleeder_1 SHORT=1: -40 to 30 C, 0.0001103 to 9.367e-05 W (-15.1%)
- ss 1.60 V, lpflow_bleeder_1 SHORT=1: -40 to 40 C, 3.777e-05 to 3.109e-05 W (-17.7%)
- ff 1.95 V, lpflow_bleeder_1 SHORT=1: -40 to 75 C, 0.0002168 to 0.0001649 W (-23.9%)

## Agreement with the states stage

At every configured corner of a swept process and supply whose temperature is a sweep step, the sweep's figure must lie within max(5%, 0.01 fW) of the states stage's.

| corner | states | worst difference | verdict |
| --- | ---: | --- | --- |
| tt_025C_1v80 | 32 | lpflow_isobufsrc_4 A=1 SLEEP=1 -0.0058%, 0.0012 of the bound | agrees |
| tt_100C_1v80 | 32 | lpflow_bleeder_1 SHORT=0 -0.0043%, 0.00087 of the bound | agrees |
| tt_150C_1v80 | 22 | lpflow_isobufsrckapwr_16 A=1 SLEEP=1 -0.00021%, 4.3e-05 of the bound | agrees |
| ss_n40C_1v60 | 32 | lpflow_inputiso1p_1 A=0 SLEEP=1 -0.0033%, 0.00065 of the bound | agrees |
| ss_100C_1v60 | 32 | lpflow_bleeder_1 SHORT=0 -0.0019%, 0.00037 of the bound | agrees |
| ss_150C_1v60 | 22 | lpflow_isobufsrckapwr_16 A=1 SLEEP=1 -0.00014%, 2.8e-05 of the bound | agrees |
| ff_100C_1v95 | 32 | lpflow_bleeder_1 SHORT=0 -0.00063%, 0.00013 of the bound | agrees |
| ff_n40C_1v95 | 32 | lpflow_isobufsrc_1 A=1 SLEEP=1 -0.0039%, 0.00079 of the bound; 1 not compared (lpflow_inputisolatch_1 D=1 SLEEP_B=0 Q=1) | agrees |
| ff_150C_1v95 | 22 | lpflow_isobufsrckapwr_16 A=1 SLEEP=1 -0.00029%, 5.9e-05 of the bound | agrees |

### tt_025C_1v80

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.094e-13 | 1.094e-13 | +4.1e-08 | 5.47e-15 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 8.121e-12 | 8.121e-12 | -5.2e-09 | 4.061e-13 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.103e-11 | 1.103e-11 | -4.2e-08 | 5.516e-13 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.101e-11 | 1.101e-11 | +1.1e-07 | 5.503e-13 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.341e-12 | 4.341e-12 | +2.9e-09 | 2.17e-13 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 3.208e-12 | 3.207e-12 | -0.0058 | 1.604e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.817e-12 | 2.817e-12 | -1.1e-08 | 1.409e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 3.534e-13 | 3.534e-13 | +0.00022 | 1.767e-14 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 4.257e-12 | 4.257e-12 | -2.1e-09 | 2.129e-13 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 4.254e-12 | 4.254e-12 | +1e-06 | 2.127e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5.456e-11 | 5.456e-11 | +7.3e-09 | 2.728e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5.453e-11 | 5.453e-11 | +8e-08 | 2.727e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 1.604e-11 | 1.604e-11 | -5.6e-09 | 8.022e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4.674e-11 | 4.673e-11 | -0.0004 | 2.337e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087e-12 | 8.087e-12 | +2.2e-05 | 4.044e-13 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.22e-12 | 7.22e-12 | -2.9e-06 | 3.61e-13 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075e-12 | 8.075e-12 | +2.6e-06 | 4.037e-13 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156e-12 | 8.156e-12 | -3.9e-09 | 4.078e-13 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217e-12 | 7.217e-12 | +3.6e-07 | 3.609e-13 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177e-12 | 7.177e-12 | -1.3e-06 | 3.589e-13 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 6.341e-12 | 6.341e-12 | -4e-09 | 3.17e-13 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 8.993e-12 | 8.993e-12 | -1.1e-09 | 4.497e-13 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341e-12 | 6.341e-12 | -4e-09 | 3.17e-13 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993e-12 | 8.993e-12 | -1.1e-09 | 4.497e-13 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.763e-12 | 2.763e-12 | -1.1e-08 | 1.381e-13 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 2.756e-12 | 2.756e-12 | +1.2e-06 | 1.378e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4.461e-12 | 4.461e-12 | -5.8e-09 | 2.23e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 4.178e-12 | 4.178e-12 | -0.0012 | 2.089e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 2.75e-12 | 2.75e-12 | +6.9e-09 | 1.375e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 2.75e-12 | 2.75e-12 | +3.6e-09 | 1.375e-13 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 2.708e-15 | 2.708e-15 | -9.1e-07 | 1.354e-16 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 9.463e-05 | 9.463e-05 | -8.5e-12 | 4.731e-06 | agrees |

### tt_100C_1v80

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.233e-11 | 1.233e-11 | -2.6e-08 | 6.164e-13 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 4.284e-11 | 4.284e-11 | +4.1e-09 | 2.142e-12 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 7.134e-11 | 7.134e-11 | +3.7e-09 | 3.567e-12 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4.169e-11 | 4.169e-11 | -4.6e-08 | 2.084e-12 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.44e-10 | 1.44e-10 | +3.4e-08 | 7.202e-12 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 6.018e-11 | 6.018e-11 | -4.5e-07 | 3.009e-12 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.852e-11 | 2.852e-11 | -1.2e-08 | 1.426e-12 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 2.295e-11 | 2.295e-11 | -3.2e-07 | 1.148e-12 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 2.628e-11 | 2.628e-11 | +1.7e-08 | 1.314e-12 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 2.45e-11 | 2.45e-11 | -5.2e-06 | 1.225e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 3.112e-10 | 3.112e-10 | -1.4e-09 | 1.556e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 2.815e-10 | 2.815e-10 | -1.2e-06 | 1.408e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.965e-10 | 2.965e-10 | -6.3e-09 | 1.482e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 3e-10 | 3e-10 | -0.00013 | 1.5e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 6.206e-11 | 6.206e-11 | -1.6e-06 | 3.103e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6.732e-11 | 6.732e-11 | -4.7e-07 | 3.366e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 6.098e-11 | 6.098e-11 | -6e-06 | 3.049e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 6.777e-11 | 6.777e-11 | -7.6e-07 | 3.388e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 6.607e-11 | 6.607e-11 | -4.8e-07 | 3.303e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.113e-11 | 7.113e-11 | -3e-07 | 3.557e-12 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.203e-10 | 1.203e-10 | +1.9e-08 | 6.014e-12 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.291e-10 | 1.291e-10 | -2.7e-08 | 6.456e-12 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.203e-10 | 1.203e-10 | +1.9e-08 | 6.014e-12 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.291e-10 | 1.291e-10 | -2.7e-08 | 6.456e-12 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.314e-11 | 2.314e-11 | -1.3e-08 | 1.157e-12 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 1.493e-11 | 1.493e-11 | -3.2e-08 | 7.466e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4.079e-11 | 4.079e-11 | -4.2e-09 | 2.04e-12 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 2.083e-11 | 2.083e-11 | -7.8e-07 | 1.041e-12 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 2.753e-11 | 2.753e-11 | -7.7e-09 | 1.377e-12 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 2.753e-11 | 2.753e-11 | -9.2e-09 | 1.377e-12 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 2.679e-12 | 2.679e-12 | -0.0043 | 1.34e-13 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 8.283e-05 | 8.283e-05 | +1.7e-09 | 4.142e-06 | agrees |

### tt_150C_1v80

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.465e-10 | 1.465e-10 | +3.2e-08 | 7.326e-12 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 1.03e-09 | 1.03e-09 | -5.8e-09 | 5.148e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.435e-09 | 1.435e-09 | +2.1e-08 | 7.177e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 6.96e-10 | 6.96e-10 | -3.2e-05 | 3.48e-11 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.58e-09 | 1.58e-09 | -1.7e-08 | 7.901e-11 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.798e-09 | 1.798e-09 | -2.3e-07 | 8.992e-11 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.718e-10 | 5.718e-10 | +5.3e-09 | 2.859e-11 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 3.707e-10 | 3.707e-10 | -0.0002 | 1.853e-11 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 3.475e-10 | 3.475e-10 | +5.6e-09 | 1.738e-11 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 3.158e-10 | 3.158e-10 | -3.5e-05 | 1.579e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 6.652e-09 | 6.652e-09 | -3.6e-09 | 3.326e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5.913e-09 | 5.913e-09 | -3.7e-06 | 2.956e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3.983e-09 | 3.983e-09 | -4.7e-09 | 1.992e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 7.015e-09 | 7.015e-09 | -0.00021 | 3.508e-10 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.408e-09 | 1.408e-09 | +8.7e-08 | 7.042e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.026e-09 | 1.026e-09 | +7e-10 | 5.132e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.408e-09 | 1.408e-09 | -2e-07 | 7.041e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.442e-09 | 1.442e-09 | -2.8e-08 | 7.208e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.007e-09 | 1.007e-09 | +1.7e-08 | 5.033e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.148e-09 | 1.148e-09 | +2.3e-08 | 5.741e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.671e-09 | 1.671e-09 | -1.4e-08 | 8.354e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.976e-09 | 1.976e-09 | -5.7e-09 | 9.879e-11 | agrees |

### ss_n40C_1v60

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5.722e-18 | 5.722e-18 | -6.5e-09 | 1e-17 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 1.231e-12 | 1.231e-12 | -3.7e-08 | 6.156e-14 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.642e-12 | 1.642e-12 | -2.7e-08 | 8.208e-14 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.642e-12 | 1.642e-12 | -1.8e-08 | 8.208e-14 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.111e-13 | 4.111e-13 | -6.2e-09 | 2.056e-14 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 4.143e-13 | 4.143e-13 | -0.0013 | 2.071e-14 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 4.104e-13 | 4.104e-13 | -6.5e-09 | 2.052e-14 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 1.368e-15 | 1.368e-15 | -0.0033 | 6.84e-17 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.497e-13 | 9.497e-13 | -3.1e-10 | 4.748e-14 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.497e-13 | 9.497e-13 | +2.9e-09 | 4.748e-14 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208e-12 | 8.208e-12 | +1.2e-09 | 4.104e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208e-12 | 8.208e-12 | +7.3e-10 | 4.104e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053e-12 | 2.053e-12 | -1.9e-08 | 1.026e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 6.98e-12 | 6.98e-12 | -0.0001 | 3.49e-13 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478e-12 | 1.478e-12 | +6.9e-05 | 7.389e-14 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608e-12 | 1.608e-12 | +8.6e-05 | 8.041e-14 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478e-12 | 1.478e-12 | +8.9e-05 | 7.389e-14 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478e-12 | 1.478e-12 | +3.4e-05 | 7.389e-14 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608e-12 | 1.608e-12 | +7.5e-05 | 8.041e-14 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608e-12 | 1.608e-12 | +8.6e-05 | 8.039e-14 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 9.706e-13 | 9.706e-13 | +2.3e-09 | 4.853e-14 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.381e-12 | 1.381e-12 | +6.7e-09 | 6.905e-14 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 9.706e-13 | 9.706e-13 | +2.3e-09 | 4.853e-14 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381e-12 | 1.381e-12 | +6.7e-09 | 6.905e-14 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 4.104e-13 | 4.104e-13 | -5.4e-09 | 2.052e-14 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 4.104e-13 | 4.104e-13 | -7.5e-09 | 2.052e-14 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 9.498e-13 | 9.498e-13 | +5.2e-09 | 4.749e-14 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 9.506e-13 | 9.506e-13 | -6.5e-05 | 4.753e-14 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 4.851e-13 | 4.851e-13 | -7.7e-09 | 2.425e-14 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 4.851e-13 | 4.851e-13 | -7.6e-09 | 2.425e-14 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 2.924e-18 | 2.924e-18 | -0.0018 | 1e-17 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 3.777e-05 | 3.777e-05 | +2.5e-10 | 1.888e-06 | agrees |

### ss_100C_1v60

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.46e-12 | 1.46e-12 | +3e-08 | 7.298e-14 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 7.071e-12 | 7.071e-12 | +6.6e-09 | 3.535e-13 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.306e-11 | 1.306e-11 | +7.4e-09 | 6.529e-13 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.23e-11 | 1.23e-11 | -4.3e-06 | 6.15e-13 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.556e-11 | 4.556e-11 | +1e-08 | 2.278e-12 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.662e-11 | 1.662e-11 | -0.00048 | 8.308e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.521e-12 | 5.521e-12 | -5.8e-10 | 2.761e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 9.08e-12 | 9.08e-12 | -0.00034 | 4.54e-13 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.277e-12 | 9.277e-12 | -1.3e-09 | 4.639e-13 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.261e-12 | 9.261e-12 | -2e-06 | 4.631e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 4.187e-11 | 4.187e-11 | -3.7e-09 | 2.093e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 4.111e-11 | 4.111e-11 | -1.3e-06 | 2.056e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 6.371e-11 | 6.371e-11 | -3.1e-10 | 3.186e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4.543e-11 | 4.543e-11 | -0.00017 | 2.271e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.563e-11 | 1.563e-11 | -1.4e-06 | 7.814e-13 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 2.115e-11 | 2.115e-11 | -1.1e-08 | 1.057e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.563e-11 | 1.563e-11 | -9.1e-07 | 7.813e-13 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.578e-11 | 1.578e-11 | -2.9e-08 | 7.889e-13 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 2.114e-11 | 2.114e-11 | +2.3e-07 | 1.057e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 2.186e-11 | 2.186e-11 | +2.3e-07 | 1.093e-12 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 3.633e-11 | 3.633e-11 | +1.1e-08 | 1.816e-12 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 3.86e-11 | 3.86e-11 | -1.1e-08 | 1.93e-12 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.633e-11 | 3.633e-11 | +1.1e-08 | 1.816e-12 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.86e-11 | 3.86e-11 | -1.1e-08 | 1.93e-12 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5.483e-12 | 5.483e-12 | +2.5e-09 | 2.741e-13 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 5.162e-12 | 5.162e-12 | -2.7e-07 | 2.581e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 1.315e-11 | 1.315e-11 | +2.2e-08 | 6.577e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 6.786e-12 | 6.786e-12 | -0.00012 | 3.393e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 6.807e-12 | 6.807e-12 | -1.7e-09 | 3.404e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 6.807e-12 | 6.807e-12 | +4.9e-09 | 3.404e-13 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 1.745e-12 | 1.745e-12 | -0.0019 | 8.726e-14 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 2.791e-05 | 2.791e-05 | +8.4e-09 | 1.395e-06 | agrees |

### ss_150C_1v60

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 4.834e-11 | 4.834e-11 | -2.6e-10 | 2.417e-12 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 2.309e-10 | 2.309e-10 | +1.3e-08 | 1.154e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 2.992e-10 | 2.992e-10 | +1.2e-08 | 1.496e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.78e-10 | 2.78e-10 | -9.6e-06 | 1.39e-11 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 6.628e-10 | 6.628e-10 | +2.7e-09 | 3.314e-11 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 6.621e-10 | 6.621e-10 | -1.7e-07 | 3.31e-11 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 1.983e-10 | 1.983e-10 | -1.3e-08 | 9.913e-12 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 2.22e-10 | 2.22e-10 | -6.2e-05 | 1.11e-11 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.915e-10 | 1.915e-10 | +2.1e-08 | 9.576e-12 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 1.912e-10 | 1.912e-10 | -1e-06 | 9.562e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1.123e-09 | 1.123e-09 | +3.8e-08 | 5.615e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.102e-09 | 1.102e-09 | -2.4e-06 | 5.508e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 1.231e-09 | 1.231e-09 | +2.9e-08 | 6.156e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 1.486e-09 | 1.486e-09 | -0.00014 | 7.429e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 5.407e-10 | 5.407e-10 | -2.6e-08 | 2.703e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 4.887e-10 | 4.887e-10 | -3.2e-09 | 2.444e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5.496e-10 | 5.496e-10 | -2.2e-08 | 2.748e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5.412e-10 | 5.412e-10 | +6.9e-09 | 2.706e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 4.886e-10 | 4.886e-10 | +7.2e-10 | 2.443e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5.16e-10 | 5.16e-10 | -5.9e-10 | 2.58e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 6.922e-10 | 6.922e-10 | +3.3e-09 | 3.461e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 7.761e-10 | 7.761e-10 | +5.4e-09 | 3.881e-11 | agrees |

### ff_100C_1v95

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.014e-10 | 1.014e-10 | +2.8e-08 | 5.07e-12 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 1.431e-09 | 1.431e-09 | -9.7e-09 | 7.156e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.982e-09 | 1.982e-09 | -1.9e-08 | 9.911e-11 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.842e-10 | 1.842e-10 | -5e-05 | 9.21e-12 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.087e-09 | 1.087e-09 | +5.4e-10 | 5.434e-11 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.588e-09 | 1.588e-09 | -3.4e-07 | 7.942e-11 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.805e-10 | 5.805e-10 | -1.2e-09 | 2.903e-11 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 1.486e-10 | 1.486e-10 | -9.5e-06 | 7.429e-12 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.707e-10 | 1.707e-10 | -1.7e-08 | 8.533e-12 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 1.051e-10 | 1.051e-10 | +1.1e-05 | 5.254e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 9.803e-09 | 9.803e-09 | -8.1e-10 | 4.902e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8.005e-09 | 8.005e-09 | -1.2e-06 | 4.003e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3.803e-09 | 3.803e-09 | +1.7e-10 | 1.901e-10 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 9.41e-09 | 9.41e-09 | -0.00027 | 4.705e-10 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.391e-09 | 1.391e-09 | +1.1e-07 | 6.955e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 5.438e-10 | 5.438e-10 | +4.7e-08 | 2.719e-11 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.247e-09 | 1.247e-09 | +2.8e-07 | 6.236e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.636e-09 | 1.636e-09 | +4.8e-08 | 8.179e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 4.809e-10 | 4.809e-10 | +5.5e-09 | 2.404e-11 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5.728e-10 | 5.728e-10 | +6.4e-08 | 2.864e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.087e-09 | 1.087e-09 | +6.6e-09 | 5.436e-11 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.514e-09 | 1.514e-09 | -2.2e-08 | 7.572e-11 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.087e-09 | 1.087e-09 | +6.6e-09 | 5.436e-11 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.514e-09 | 1.514e-09 | -2.2e-08 | 7.572e-11 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5.307e-10 | 5.307e-10 | +5.4e-09 | 2.653e-11 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 7.975e-11 | 7.975e-11 | -9.5e-05 | 3.988e-12 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 2.45e-10 | 2.45e-10 | -5.8e-09 | 1.225e-11 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 3.716e-10 | 3.716e-10 | -3.2e-07 | 1.858e-11 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 3.635e-10 | 3.635e-10 | -7.1e-09 | 1.818e-11 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 3.635e-10 | 3.635e-10 | -3.3e-10 | 1.818e-11 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 6.902e-12 | 6.902e-12 | -0.00063 | 3.451e-13 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 0.0001571 | 0.0001571 | +1.5e-08 | 7.854e-06 | agrees |

### ff_n40C_1v95

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 5.004e-15 | 5.004e-15 | +8.9e-09 | 2.502e-16 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 2.963e-11 | 2.963e-11 | -9.1e-09 | 1.481e-12 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 3.951e-11 | 3.951e-11 | +1.1e-08 | 1.976e-12 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 3.951e-11 | 3.951e-11 | +9.8e-09 | 1.976e-12 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 9.925e-12 | 9.925e-12 | -3.2e-09 | 4.963e-13 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.083e-11 | 1.083e-11 | +7.5e-06 | 5.414e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 9.881e-12 | 9.881e-12 | +3e-09 | 4.941e-13 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 2.795e-13 | 2.795e-13 | -0.00014 | 1.397e-14 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.289e-12 | 9.289e-12 | +3.2e-09 | 4.645e-13 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.289e-12 | 9.289e-12 | +1.5e-07 | 4.645e-13 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1.975e-10 | 1.975e-10 | +2.5e-08 | 9.877e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.975e-10 | 1.975e-10 | +1.9e-08 | 9.877e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 4.947e-11 | 4.947e-11 | -5.3e-09 | 2.474e-12 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 1.689e-10 | 1.689e-10 | -0.00089 | 8.443e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.459e-11 | 2.459e-11 | +4.6e-06 | 1.23e-12 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.439e-11 | 1.439e-11 | +3.9e-07 | 7.193e-13 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.457e-11 | 2.457e-11 | +6.2e-07 | 1.229e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.463e-11 | 2.463e-11 | -6.3e-09 | 1.231e-12 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 |  |  |  |  | not compared, the corner leaves the cell out: D=1 SLEEP_B=0 Q=1 fails its screen: only op and op_gmin keep Q, op_src and settle_low do not converge and settle_high loses Q (0.743 V) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.434e-11 | 1.434e-11 | +9.6e-06 | 7.169e-13 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.684e-11 | 1.684e-11 | +6.1e-09 | 8.421e-13 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 2.672e-11 | 2.672e-11 | -1.8e-08 | 1.336e-12 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.684e-11 | 1.684e-11 | +6.1e-09 | 8.421e-13 | agrees |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 2.672e-11 | 2.672e-11 | -1.8e-08 | 1.336e-12 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 9.879e-12 | 9.879e-12 | +2.5e-10 | 4.939e-13 | agrees |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 9.879e-12 | 9.879e-12 | +2e-08 | 4.939e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 9.296e-12 | 9.296e-12 | -2.5e-10 | 4.648e-13 | agrees |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 9.521e-12 | 9.521e-12 | -0.0039 | 4.761e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=0 | 8.405e-12 | 8.405e-12 | -4.1e-09 | 4.203e-13 | agrees |
| lpflow_clkbufkapwr_1 | A=1 | 8.405e-12 | 8.405e-12 | -1.4e-10 | 4.203e-13 | agrees |
| lpflow_bleeder_1 | SHORT=0 | 1.533e-16 | 1.533e-16 | -0.0022 | 1e-17 | agrees |
| lpflow_bleeder_1 | SHORT=1 | 0.0002168 | 0.0002168 | -8.2e-09 | 1.084e-05 | agrees |

### ff_150C_1v95

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 7.546e-10 | 7.546e-10 | -2.7e-09 | 3.773e-11 | agrees |
| lpflow_clkinvkapwr_2 | A=1 | 2.673e-08 | 2.673e-08 | +8.2e-11 | 1.336e-09 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 3.604e-08 | 3.604e-08 | -5.8e-07 | 1.802e-09 | agrees |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.635e-09 | 2.635e-09 | -2.6e-05 | 1.317e-10 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.306e-08 | 1.306e-08 | -7.5e-09 | 6.529e-10 | agrees |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 3.137e-08 | 3.137e-08 | -2.9e-07 | 1.569e-09 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 9.753e-09 | 9.753e-09 | -1.1e-08 | 4.877e-10 | agrees |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 1.715e-09 | 1.715e-09 | -8.4e-05 | 8.574e-11 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.884e-09 | 1.884e-09 | -6e-08 | 9.419e-11 | agrees |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.603e-10 | 9.603e-10 | +1e-05 | 4.801e-11 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1.795e-07 | 1.795e-07 | -1.4e-07 | 8.974e-09 | agrees |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.461e-07 | 1.461e-07 | -5e-07 | 7.303e-09 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5.458e-08 | 5.458e-08 | -2.4e-08 | 2.729e-09 | agrees |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 1.748e-07 | 1.748e-07 | -0.00029 | 8.74e-09 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.244e-08 | 2.244e-08 | -1.9e-08 | 1.122e-09 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6.628e-09 | 6.628e-09 | +2.4e-09 | 3.314e-10 | agrees |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.167e-08 | 2.167e-08 | -2.2e-10 | 1.083e-09 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.379e-08 | 2.379e-08 | +1e-08 | 1.189e-09 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5.806e-09 | 5.806e-09 | -6.6e-10 | 2.903e-10 | agrees |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.481e-09 | 7.481e-09 | +4.6e-09 | 3.741e-10 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.463e-08 | 1.463e-08 | -2.5e-08 | 7.313e-10 | agrees |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 2.32e-08 | 2.32e-08 | -3.3e-08 | 1.16e-09 | agrees |

## Kit tables at 100 C

The kit's own 100 C table of each process is graded against the sweep's 100 C step with the wafer-map digit of the comparator, so each process has one shipped point beside the extrapolation. This grading releases nothing.

| process | kit corner | graded states | median abs error (%) |
| --- | --- | ---: | ---: |
| tt 1.80 V | tt_100C_1v80 | 32 | 94.5 |
| ss 1.60 V | ss_100C_1v60 | 32 | 99.8 |
| ff 1.95 V | ff_100C_1v95 | 32 | 94.6 |

Not in the study sample, so not swept and not graded here: lpflow_clkbufkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_16, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_decapkapwr_12, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_isobufsrc_16, lpflow_isobufsrc_2, lpflow_isobufsrc_8, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4.

### tt_100C_1v80

| cell | state | sweep (W) | shipped (W) | error (%) | digit |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | A=0 | 1.233e-11 | 2.473e-11 | -50.1 | 2 |
| lpflow_clkinvkapwr_2 | A=1 | 4.284e-11 | 2.638e-09 | -98.4 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 7.134e-11 | 1.891e-09 | -96.2 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4.169e-11 | 2.813e-10 | -85.2 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.44e-10 | 2.339e-09 | -93.8 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 6.018e-11 | 3.45e-09 | -98.3 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.852e-11 | 1.363e-09 | -97.9 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 2.295e-11 | 3.404e-10 | -93.3 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 2.628e-11 | 5.938e-10 | -95.6 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 2.45e-11 | 1.178e-10 | -79.2 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 3.112e-10 | 6.759e-09 | -95.4 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 2.815e-10 | 5.15e-09 | -94.5 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.965e-10 | 4.416e-09 | -93.3 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 3e-10 | 8.319e-09 | -96.4 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 6.206e-11 | 3.008e-09 | -97.9 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6.732e-11 | 1.291e-09 | -94.8 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 6.098e-11 | 3.002e-09 | -98.0 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 6.777e-11 | 3.03e-09 | -97.8 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 6.607e-11 | 1.09e-09 | -93.9 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.113e-11 | 1.282e-09 | -94.5 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.203e-10 | 3.914e-10 | -69.3 | 2 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.291e-10 | 2.483e-09 | -94.8 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.203e-10 | 3.914e-10 | -69.3 | 2 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.291e-10 | 2.483e-09 | -94.8 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.314e-11 | 1.186e-09 | -98.0 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 1.493e-11 | 1.624e-10 | -90.8 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4.079e-11 | 6.206e-10 | -93.4 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 2.083e-11 | 1.284e-09 | -98.4 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | 2.753e-11 | 1.506e-10 | -81.7 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | 2.753e-11 | 1.506e-10 | -81.7 | 1 |
| lpflow_bleeder_1 | SHORT=0 | 2.679e-12 | 4.329e-12 | -38.1 | 3 |
| lpflow_bleeder_1 | SHORT=1 | 8.283e-05 | 8.996e-05 | -7.9 | 5 |

### ss_100C_1v60

| cell | state | sweep (W) | shipped (W) | error (%) | digit |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | A=0 | 1.46e-12 | 1.051e-09 | -99.9 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | 7.071e-12 | 8.443e-09 | -99.9 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.306e-11 | 6.264e-09 | -99.8 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.23e-11 | 8.274e-10 | -98.5 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.556e-11 | 1.397e-08 | -99.7 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.662e-11 | 1.07e-08 | -99.8 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.521e-12 | 5.601e-09 | -99.9 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 9.08e-12 | 2.266e-09 | -99.6 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.277e-12 | 3.927e-09 | -99.8 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.261e-12 | 8.428e-10 | -98.9 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 4.187e-11 | 2.413e-08 | -99.8 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 4.111e-11 | 1.869e-08 | -99.8 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 6.371e-11 | 3.413e-08 | -99.8 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 4.543e-11 | 2.857e-08 | -99.8 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.563e-11 | 1.311e-08 | -99.9 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 2.115e-11 | 9.868e-09 | -99.8 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.563e-11 | 1.313e-08 | -99.9 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.578e-11 | 1.375e-08 | -99.9 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 2.114e-11 | 8.286e-09 | -99.7 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 2.186e-11 | 8.902e-09 | -99.8 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 3.633e-11 | 1.154e-08 | -99.7 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 3.86e-11 | 1.822e-08 | -99.8 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.633e-11 | 1.154e-08 | -99.7 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.86e-11 | 1.822e-08 | -99.8 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5.483e-12 | 4.358e-09 | -99.9 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 5.162e-12 | 8.073e-10 | -99.4 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 1.315e-11 | 4.682e-09 | -99.7 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 6.786e-12 | 5.473e-09 | -99.9 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | 6.807e-12 | 4.394e-09 | -99.8 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | 6.807e-12 | 4.394e-09 | -99.8 | 1 |
| lpflow_bleeder_1 | SHORT=0 | 1.745e-12 | 1.264e-11 | -86.2 | 1 |
| lpflow_bleeder_1 | SHORT=1 | 2.791e-05 | 9.91e-05 | -71.8 | 1 |

### ff_100C_1v95

| cell | state | sweep (W) | shipped (W) | error (%) | digit |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | A=0 | 1.014e-10 | 1.771e-09 | -94.3 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | 1.431e-09 | 1.689e-08 | -91.5 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.982e-09 | 1.276e-08 | -84.5 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.842e-10 | 1.269e-09 | -85.5 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.087e-09 | 2.521e-08 | -95.7 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.588e-09 | 2.066e-08 | -92.3 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.805e-10 | 1.062e-08 | -94.5 | 1 |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 1.486e-10 | 3.893e-09 | -96.2 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.707e-10 | 6.883e-09 | -97.5 | 1 |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 1.051e-10 | 1.301e-09 | -91.9 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 9.803e-09 | 4.898e-08 | -80.0 | 1 |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8.005e-09 | 3.749e-08 | -78.6 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3.803e-09 | 6.105e-08 | -93.8 | 1 |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 9.41e-09 | 5.687e-08 | -83.5 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.391e-09 | 2.592e-08 | -94.6 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 5.438e-10 | 1.848e-08 | -97.1 | 1 |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.247e-09 | 2.594e-08 | -95.2 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.636e-09 | 2.703e-08 | -93.9 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 4.809e-10 | 1.549e-08 | -96.9 | 1 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5.728e-10 | 1.699e-08 | -96.6 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.087e-09 | 2.169e-08 | -95.0 | 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.514e-09 | 3.454e-08 | -95.6 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.087e-09 | 2.169e-08 | -95.0 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.514e-09 | 3.454e-08 | -95.6 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5.307e-10 | 8.431e-09 | -93.7 | 1 |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 7.975e-11 | 1.268e-09 | -93.7 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 2.45e-10 | 8.17e-09 | -97.0 | 1 |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 3.716e-10 | 9.93e-09 | -96.3 | 1 |
| lpflow_clkbufkapwr_1 | A=0 | 3.635e-10 | 8.54e-09 | -95.7 | 1 |
| lpflow_clkbufkapwr_1 | A=1 | 3.635e-10 | 8.54e-09 | -95.7 | 1 |
| lpflow_bleeder_1 | SHORT=0 | 6.902e-12 | 1.565e-11 | -55.9 | 2 |
| lpflow_bleeder_1 | SHORT=1 | 0.0001571 | 0.0001787 | -12.1 | 4 |
