# Device monitor at ss_n40C_1v76

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 5.22e-19 | 4.23e-18 (gmin upper bound) | 56.1 | 58.3 | 35.3 | 14.84 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.11e-18 | 2.3e-17 | 3.45e-18 (gmin upper bound) | 62.7 | 65.3 | 37.9 | 13.22 | 26 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.02e-16 | 1.61e-16 | 3.33e-18 (gmin upper bound) | 68.8 | 68.8 | 8.3 | 12.08 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.17e-16 | 2.05e-16 | 3.37e-18 (gmin upper bound) | 68.3 | 68.3 | 10.3 | 11.80 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.18e-16 | 2.36e-16 | 3.35e-18 (gmin upper bound) | 69.9 | 69.9 | 12.9 | 11.50 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 9.01e-17 | 1.57e-16 | 3.31e-18 (gmin upper bound) | 68.5 | 68.5 | 10.3 | 11.50 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 6.79e-17 | 1e-16 | 3.28e-18 (gmin upper bound) | 67.6 | 67.6 | 7.4 | 11.48 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 1.04e-16 | 2.91e-18 (gmin upper bound) | 65.2 | 67.9 | 43.0 | 12.59 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 8.94e-16 | 4.17e-12 | 66.8 | 66.9 | 45.6 | 11.13 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 1.03e-14 | 2.16e-12 | 67.9 | 68.1 | 71.6 | 10.08 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 1.82e-14 | 1.51e-12 | 67.7 | 68.1 | 81.8 | 9.84 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 2.14e-14 | 1.08e-12 | 66.7 | 67.1 | 91.1 | 9.79 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.84_l0.15 | twin | 1.18e-16 | 2.13e-14 | 9.75e-13 | 66.4 | 66.9 | 93.3 | 9.80 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.87_l0.59 | twin | 2.47e-22 | 3.09e-22 | 3.61e-13 | 60.2 | 60.2 | 5.9 | 17.00 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.02e-23 | 5.87e-23 | 2.69e-13 | 59.4 | 59.4 | 4.4 | 17.49 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.17e-23 | 2.45e-23 | 3.07e-13 | 59.3 | 59.3 | 3.5 | 17.59 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.59e-23 | 2.97e-23 | 1.46e-13 | 60.3 | 60.3 | 4.0 | 17.34 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.38e-23 | 1.59e-23 | 1.64e-13 | 60.0 | 60.0 | 4.2 | 17.39 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 1.98e-14 | 7.11e-13 | 65.8 | 66.2 | 98.5 | 9.84 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 1.06e-20 | 4.68e-12 | 60.6 | 60.6 | 27.5 | 15.93 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.68e-20 | 2.47e-12 | 60.6 | 60.6 | 37.6 | 15.70 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.53e-20 | 1.76e-12 | 60.5 | 60.5 | 39.6 | 15.74 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 1.2e-20 | 1.27e-12 | 60.3 | 60.3 | 40.4 | 15.87 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.82e-21 | 1.09e-20 | 1.15e-12 | 60.3 | 60.3 | 40.6 | 15.91 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 4.06e-24 | 4.79e-24 | 5.39e-13 | 62.0 | 62.0 | 3.8 | 18.69 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.84e-25 | 9.35e-25 | 7.27e-13 | 60.4 | 60.4 | 4.3 | 19.17 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.16e-25 | 1.06e-24 | 3.49e-13 | 62.3 | 62.3 | 3.8 | 18.83 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.33e-25 | 2.81e-25 | 3.02e-13 | 60.1 | 60.1 | 5.0 | 19.24 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 8.49e-26 | 1.01e-25 | 1.22e-13 | 58.8 | 58.9 | 4.9 | 19.47 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 8.33e-21 | 8.5e-13 | 60.2 | 60.2 | 41.5 | 16.04 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 8.78e-18 | 4.94e-18 (gmin upper bound) | 66.5 | 68.5 | 34.4 | 13.63 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 24 | 1.00000 | 8.28e-07 | -0.115 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 23 | 1.00000 | 7.55e-07 | -0.110 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 27 | 1.00000 | 1.28e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 26 | 1.00000 | 1.08e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 28 | 1.00000 | 2.64e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 28 | 1.00000 | 2.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 28 | 1.00000 | 1.68e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 2.77e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 3.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 3.09e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 3.39e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 2.89e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 2.88e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 2.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.68e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 6.11e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 4.69e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 0.00048 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 1.33e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 0.000175 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 6.8e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 25 | 1.00000 | 0.000687 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 25 | 1.00000 | 2.13e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 0.000772 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 2.67e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 2.27e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 2.11e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 1.00000 | 0.000399 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 0.000236 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 28 | 1.00000 | 0.00171 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 1.00000 | 0.000375 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 28 | 1.00000 | 0.00247 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.000366 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 27 | 1.00000 | 0.00285 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 27 | 1.00000 | 0.000281 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 27 | 1.00000 | 0.00293 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | low | 27 | 1.00000 | 0.000261 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 6.6e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 1.82e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 2.09e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 2.24e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 6.93e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 2.01e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 3.43e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 3.2e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 7.28e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 27 | 1.00000 | 0.00304 | -0.130 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | low | 27 | 1.00000 | 0.000211 | -0.130 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 1.04e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 27 | 1.00000 | 9.43e-07 | -0.130 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
