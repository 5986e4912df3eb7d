# Device monitor at ss_n40C_1v40

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 3.42e-19 | 3.37e-18 (gmin upper bound) | 56.1 | 57.8 | 39.8 | 14.75 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.11e-18 | 1.49e-17 | 2.73e-18 (gmin upper bound) | 62.7 | 64.7 | 41.9 | 13.14 | 26 pts, R2 1.00000 | 26 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.02e-16 | 1.52e-16 | 2.59e-18 (gmin upper bound) | 68.8 | 68.8 | 9.2 | 11.81 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.17e-16 | 1.9e-16 | 2.59e-18 (gmin upper bound) | 68.3 | 68.3 | 11.3 | 11.53 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.18e-16 | 2.13e-16 | 2.59e-18 (gmin upper bound) | 69.9 | 69.9 | 14.0 | 11.23 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 9.01e-17 | 1.45e-16 | 2.59e-18 (gmin upper bound) | 68.5 | 68.5 | 11.1 | 11.23 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 6.79e-17 | 9.48e-17 | 2.58e-18 (gmin upper bound) | 67.6 | 67.6 | 8.0 | 11.20 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 6.42e-17 | 2.2e-18 (gmin upper bound) | 65.2 | 67.3 | 46.9 | 12.53 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 6.44e-16 | 2e-13 | 66.8 | 66.9 | 48.5 | 10.88 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 5.07e-15 | 1.03e-13 | 67.9 | 68.0 | 73.9 | 10.00 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 7.77e-15 | 7.24e-14 | 67.7 | 67.9 | 83.9 | 9.83 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 7.86e-15 | 5.17e-14 | 66.7 | 66.9 | 93.2 | 9.85 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.84_l0.15 | twin | 1.18e-16 | 7.55e-15 | 4.66e-14 | 66.4 | 66.7 | 95.3 | 9.87 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.87_l0.59 | twin | 2.47e-22 | 3.03e-22 | 1.73e-14 | 60.2 | 60.2 | 6.9 | 16.43 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.02e-23 | 5.82e-23 | 1.29e-14 | 59.4 | 59.4 | 5.3 | 16.89 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.17e-23 | 2.43e-23 | 1.47e-14 | 59.3 | 59.3 | 4.2 | 16.97 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.59e-23 | 2.94e-23 | 6.27e-15 | 60.3 | 60.3 | 4.7 | 16.73 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.38e-23 | 1.57e-23 | 6.95e-15 | 60.0 | 60.0 | 4.9 | 16.78 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 6.41e-15 | 3.4e-14 | 65.8 | 66.0 | 100.5 | 9.95 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 8.43e-21 | 2.24e-13 | 60.6 | 60.6 | 29.5 | 15.53 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.27e-20 | 1.18e-13 | 60.6 | 60.6 | 40.7 | 15.34 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.16e-20 | 8.43e-14 | 60.5 | 60.5 | 43.2 | 15.38 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 9.27e-21 | 6.09e-14 | 60.3 | 60.3 | 44.5 | 15.49 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.82e-21 | 8.5e-21 | 5.51e-14 | 60.3 | 60.3 | 45.0 | 15.53 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 4.06e-24 | 4.75e-24 | 2.58e-14 | 62.0 | 62.0 | 4.5 | 17.98 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.84e-25 | 9.23e-25 | 3.48e-14 | 60.4 | 60.4 | 5.0 | 18.45 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.16e-25 | 1.05e-24 | 1.67e-14 | 62.3 | 62.3 | 4.4 | 18.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.33e-25 | 2.75e-25 | 1.44e-14 | 60.1 | 60.1 | 5.7 | 18.50 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 8.49e-26 | 9.94e-26 | 2.96e-15 | 58.8 | 58.8 | 5.5 | 18.73 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 6.53e-21 | 4.07e-14 | 60.2 | 60.2 | 46.1 | 15.66 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 6.23e-18 | 3.93e-18 (gmin upper bound) | 66.5 | 68.1 | 38.5 | 13.46 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 24 | 1.00000 | 8.28e-07 | -0.115 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 23 | 1.00000 | 7.55e-07 | -0.110 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 26 | 1.00000 | 1.16e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 26 | 1.00000 | 1.08e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 28 | 1.00000 | 2.62e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 28 | 1.00000 | 2.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 27 | 1.00000 | 1.51e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 3.56e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 3.76e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 3.09e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 3.39e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 2.89e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 3.29e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 2.48e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.68e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 4.69e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 4.69e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 3.26e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 1.33e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 1.28e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 6.8e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 25 | 1.00000 | 5.07e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 25 | 1.00000 | 2.13e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 3.08e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 2.67e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 2.38e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 2.11e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 1.00000 | 0.000357 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 0.000236 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 28 | 1.00000 | 0.00125 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 1.00000 | 0.000375 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 28 | 1.00000 | 0.00166 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.000366 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 27 | 1.00000 | 0.00176 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 27 | 1.00000 | 0.000281 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 27 | 1.00000 | 0.00178 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | low | 27 | 1.00000 | 0.000261 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 1.82e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 3.54e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 2.24e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 4.92e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 2.01e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 2.54e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 3.2e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 4.22e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 27 | 1.00000 | 0.00175 | -0.130 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | low | 27 | 1.00000 | 0.000211 | -0.130 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 1.03e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 27 | 1.00000 | 9.43e-07 | -0.130 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
