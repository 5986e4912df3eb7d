# Device monitor at ss_n40C_1v60

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 4.35e-19 | 3.85e-18 (gmin upper bound) | 56.1 | 58.1 | 37.2 | 14.82 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.11e-18 | 1.91e-17 | 3.12e-18 (gmin upper bound) | 62.7 | 65.0 | 39.5 | 13.20 | 26 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.02e-16 | 1.57e-16 | 2.97e-18 (gmin upper bound) | 68.8 | 68.8 | 8.6 | 11.98 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.17e-16 | 1.98e-16 | 2.99e-18 (gmin upper bound) | 68.3 | 68.3 | 10.7 | 11.69 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.18e-16 | 2.26e-16 | 2.99e-18 (gmin upper bound) | 69.9 | 69.9 | 13.3 | 11.39 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 9.01e-17 | 1.51e-16 | 2.97e-18 (gmin upper bound) | 68.5 | 68.5 | 10.6 | 11.40 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 6.79e-17 | 9.79e-17 | 2.96e-18 (gmin upper bound) | 67.6 | 67.6 | 7.6 | 11.37 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 8.43e-17 | 2.55e-18 (gmin upper bound) | 65.2 | 67.6 | 44.6 | 12.58 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 7.74e-16 | 1.26e-12 | 66.8 | 66.9 | 46.8 | 11.05 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 7.51e-15 | 6.52e-13 | 67.9 | 68.1 | 72.5 | 10.07 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 1.25e-14 | 4.57e-13 | 67.7 | 68.0 | 82.6 | 9.86 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 1.37e-14 | 3.26e-13 | 66.7 | 67.0 | 91.9 | 9.84 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.84_l0.15 | twin | 1.18e-16 | 1.35e-14 | 2.94e-13 | 66.4 | 66.8 | 94.1 | 9.86 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.87_l0.59 | twin | 2.47e-22 | 3.06e-22 | 1.09e-13 | 60.2 | 60.2 | 6.3 | 16.80 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.02e-23 | 5.85e-23 | 8.11e-14 | 59.4 | 59.4 | 4.8 | 17.28 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.17e-23 | 2.44e-23 | 9.26e-14 | 59.3 | 59.3 | 3.8 | 17.37 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.59e-23 | 2.96e-23 | 4.22e-14 | 60.3 | 60.3 | 4.3 | 17.12 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.38e-23 | 1.58e-23 | 4.71e-14 | 60.0 | 60.0 | 4.5 | 17.17 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 1.2e-14 | 2.14e-13 | 65.8 | 66.1 | 99.3 | 9.91 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 9.57e-21 | 1.41e-12 | 60.6 | 60.6 | 28.3 | 15.80 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.49e-20 | 7.47e-13 | 60.6 | 60.6 | 38.9 | 15.58 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.36e-20 | 5.31e-13 | 60.5 | 60.5 | 41.1 | 15.62 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 1.07e-20 | 3.84e-13 | 60.3 | 60.3 | 42.1 | 15.75 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.82e-21 | 9.81e-21 | 3.47e-13 | 60.3 | 60.3 | 42.4 | 15.79 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 4.06e-24 | 4.77e-24 | 1.63e-13 | 62.0 | 62.0 | 4.0 | 18.45 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.84e-25 | 9.3e-25 | 2.19e-13 | 60.4 | 60.4 | 4.6 | 18.92 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.16e-25 | 1.06e-24 | 1.05e-13 | 62.3 | 62.3 | 4.0 | 18.58 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.33e-25 | 2.78e-25 | 9.1e-14 | 60.1 | 60.1 | 5.3 | 18.99 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 8.49e-26 | 1.01e-25 | 2.9e-14 | 58.8 | 58.9 | 5.1 | 19.22 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 7.5e-21 | 2.56e-13 | 60.2 | 60.2 | 43.4 | 15.92 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 7.57e-18 | 4.49e-18 (gmin upper bound) | 66.5 | 68.3 | 36.1 | 13.58 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 24 | 1.00000 | 8.24e-07 | -0.115 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 23 | 1.00000 | 7.55e-07 | -0.110 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 27 | 1.00000 | 1.27e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 26 | 1.00000 | 1.08e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 28 | 1.00000 | 2.63e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 28 | 1.00000 | 2.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 28 | 1.00000 | 1.65e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 3.28e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 3.85e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 3.09e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 3.57e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 2.89e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 3.19e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 3.34e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.68e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 2.04e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 4.69e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 0.000166 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 1.33e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 6.09e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 6.8e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 25 | 1.00000 | 0.000241 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 25 | 1.00000 | 2.13e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 0.000221 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 2.67e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 2.42e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 2.11e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 1.00000 | 0.00038 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 0.000236 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 28 | 1.00000 | 0.00149 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 1.00000 | 0.000375 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 28 | 1.00000 | 0.00207 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.000366 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 27 | 1.00000 | 0.00231 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 27 | 1.00000 | 0.000281 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 27 | 1.00000 | 0.00235 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | low | 27 | 1.00000 | 0.000261 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 1.97e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 1.82e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 6.16e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 2.24e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 2.26e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 2.01e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 1.17e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 3.2e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 2.4e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 27 | 1.00000 | 0.00238 | -0.130 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | low | 27 | 1.00000 | 0.000211 | -0.130 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 1.04e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 27 | 1.00000 | 9.43e-07 | -0.130 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
