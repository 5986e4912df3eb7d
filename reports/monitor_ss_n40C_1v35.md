# Device monitor at ss_n40C_1v35

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 3.21e-19 | 3.25e-18 (gmin upper bound) | 56.1 | 57.7 | 40.6 | 14.72 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.11e-18 | 1.4e-17 | 2.63e-18 (gmin upper bound) | 62.7 | 64.7 | 42.5 | 13.11 | 26 pts, R2 1.00000 | 26 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.02e-16 | 1.5e-16 | 2.49e-18 (gmin upper bound) | 68.8 | 68.8 | 9.3 | 11.76 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.17e-16 | 1.87e-16 | 2.49e-18 (gmin upper bound) | 68.3 | 68.3 | 11.4 | 11.48 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.18e-16 | 2.1e-16 | 2.5e-18 (gmin upper bound) | 69.9 | 69.9 | 14.2 | 11.19 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 9.01e-17 | 1.43e-16 | 2.49e-18 (gmin upper bound) | 68.5 | 68.5 | 11.3 | 11.18 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 6.79e-17 | 9.4e-17 | 2.49e-18 (gmin upper bound) | 67.6 | 67.6 | 8.1 | 11.15 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 5.98e-17 | 2.12e-18 (gmin upper bound) | 65.2 | 67.2 | 47.5 | 12.51 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 6.15e-16 | 1.17e-13 | 66.8 | 66.9 | 49.0 | 10.82 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 4.59e-15 | 6.04e-14 | 67.9 | 68.0 | 74.3 | 9.96 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 6.89e-15 | 4.23e-14 | 67.7 | 67.9 | 84.3 | 9.80 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 6.83e-15 | 3.02e-14 | 66.7 | 66.9 | 93.5 | 9.83 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.84_l0.15 | twin | 1.18e-16 | 6.53e-15 | 2.72e-14 | 66.4 | 66.6 | 95.7 | 9.86 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.87_l0.59 | twin | 2.47e-22 | 3.02e-22 | 1.01e-14 | 60.2 | 60.2 | 7.0 | 16.30 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.02e-23 | 5.81e-23 | 7.52e-15 | 59.4 | 59.4 | 5.5 | 16.76 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.17e-23 | 2.43e-23 | 8.58e-15 | 59.3 | 59.3 | 4.3 | 16.84 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.59e-23 | 2.93e-23 | 3.59e-15 | 60.3 | 60.3 | 4.8 | 16.59 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.38e-23 | 1.57e-23 | 3.97e-15 | 60.0 | 60.0 | 5.0 | 16.64 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 5.47e-15 | 1.98e-14 | 65.8 | 66.0 | 100.9 | 9.94 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 8.17e-21 | 1.31e-13 | 60.6 | 60.6 | 29.8 | 15.44 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.22e-20 | 6.92e-14 | 60.6 | 60.6 | 41.2 | 15.25 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.11e-20 | 4.93e-14 | 60.5 | 60.5 | 43.8 | 15.29 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 8.93e-21 | 3.56e-14 | 60.3 | 60.3 | 45.2 | 15.40 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.82e-21 | 8.19e-21 | 3.22e-14 | 60.3 | 60.3 | 45.7 | 15.44 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 4.06e-24 | 4.74e-24 | 1.51e-14 | 62.0 | 62.0 | 4.6 | 17.81 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.84e-25 | 9.21e-25 | 2.03e-14 | 60.4 | 60.4 | 5.1 | 18.27 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.16e-25 | 1.05e-24 | 9.77e-15 | 62.3 | 62.3 | 4.6 | 17.90 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.33e-25 | 2.74e-25 | 8.43e-15 | 60.1 | 60.1 | 5.8 | 18.32 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 8.49e-26 | 9.91e-26 | 1.49e-15 | 58.8 | 58.8 | 5.6 | 18.55 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 6.29e-21 | 2.38e-14 | 60.2 | 60.2 | 46.9 | 15.56 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 5.92e-18 | 3.79e-18 (gmin upper bound) | 66.5 | 68.0 | 39.1 | 13.42 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |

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
| nfet_01v8_w0.65_l0.15 | high | 27 | 1.00000 | 1.5e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 3.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 3.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 3.09e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 3.51e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 2.89e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 3.02e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 2.54e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.68e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 2.74e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 4.69e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 2.01e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 1.33e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 8.25e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 6.8e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 25 | 1.00000 | 3.28e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 25 | 1.00000 | 2.13e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 1.68e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 2.67e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 2.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 2.11e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 1.00000 | 0.000352 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 0.000236 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 28 | 1.00000 | 0.00119 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 1.00000 | 0.000375 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 28 | 1.00000 | 0.00157 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.000366 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 27 | 1.00000 | 0.00165 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 27 | 1.00000 | 0.000281 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 27 | 1.00000 | 0.00166 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | low | 27 | 1.00000 | 0.000261 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 1.88e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 1.82e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 3.68e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 2.24e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 3.83e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 2.01e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 3.2e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 2.45e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 27 | 1.00000 | 0.00162 | -0.130 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | low | 27 | 1.00000 | 0.000211 | -0.130 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 1.03e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 27 | 1.00000 | 9.43e-07 | -0.130 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
