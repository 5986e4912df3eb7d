# Device monitor at ss_n40C_1v28

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 2.93e-19 | 3.09e-18 (gmin upper bound) | 56.1 | 57.7 | 41.7 | 14.67 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.11e-18 | 1.27e-17 | 2.5e-18 (gmin upper bound) | 62.7 | 64.6 | 43.5 | 13.06 | 26 pts, R2 1.00000 | 26 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.02e-16 | 1.49e-16 | 2.36e-18 (gmin upper bound) | 68.8 | 68.8 | 9.6 | 11.68 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.17e-16 | 1.85e-16 | 2.36e-18 (gmin upper bound) | 68.3 | 68.3 | 11.7 | 11.40 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.18e-16 | 2.06e-16 | 2.37e-18 (gmin upper bound) | 69.9 | 69.9 | 14.4 | 11.11 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 9.01e-17 | 1.41e-16 | 2.36e-18 (gmin upper bound) | 68.5 | 68.5 | 11.5 | 11.11 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 6.79e-17 | 9.29e-17 | 2.36e-18 (gmin upper bound) | 67.6 | 67.6 | 8.2 | 11.07 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 5.41e-17 | 2e-18 (gmin upper bound) | 65.2 | 67.1 | 48.5 | 12.47 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 5.76e-16 | 5.15e-14 | 66.8 | 66.9 | 49.7 | 10.71 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 4e-15 | 2.66e-14 | 67.9 | 68.0 | 74.8 | 9.90 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 5.83e-15 | 1.87e-14 | 67.7 | 67.9 | 84.8 | 9.75 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 5.61e-15 | 1.33e-14 | 66.7 | 66.9 | 94.0 | 9.80 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.84_l0.15 | twin | 1.18e-16 | 5.33e-15 | 1.2e-14 | 66.4 | 66.6 | 96.2 | 9.83 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.87_l0.59 | twin | 2.47e-22 | 3.01e-22 | 4.45e-15 | 60.2 | 60.2 | 7.3 | 16.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.02e-23 | 5.8e-23 | 3.32e-15 | 59.4 | 59.4 | 5.7 | 16.52 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.17e-23 | 2.43e-23 | 3.79e-15 | 59.3 | 59.3 | 4.5 | 16.60 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.59e-23 | 2.93e-23 | 1.54e-15 | 60.3 | 60.3 | 5.0 | 16.36 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.38e-23 | 1.56e-23 | 1.69e-15 | 60.0 | 60.0 | 5.2 | 16.41 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 4.39e-15 | 8.74e-15 | 65.8 | 66.0 | 101.4 | 9.92 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 7.8e-21 | 5.78e-14 | 60.6 | 60.6 | 30.3 | 15.26 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.15e-20 | 3.05e-14 | 60.6 | 60.6 | 41.9 | 15.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.05e-20 | 2.17e-14 | 60.5 | 60.5 | 44.7 | 15.13 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 8.46e-21 | 1.57e-14 | 60.3 | 60.3 | 46.2 | 15.24 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.82e-21 | 7.76e-21 | 1.42e-14 | 60.3 | 60.3 | 46.7 | 15.27 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 4.06e-24 | 4.73e-24 | 6.65e-15 | 62.0 | 62.0 | 4.8 | 17.49 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.84e-25 | 9.19e-25 | 8.97e-15 | 60.4 | 60.4 | 5.3 | 17.94 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.16e-25 | 1.05e-24 | 4.31e-15 | 62.3 | 62.3 | 4.7 | 17.57 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.33e-25 | 2.73e-25 | 3.72e-15 | 60.1 | 60.1 | 6.0 | 17.99 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 8.49e-26 | 9.87e-26 | 5.17e-16 | 58.8 | 58.8 | 5.8 | 18.23 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 5.97e-21 | 1.05e-14 | 60.2 | 60.2 | 48.1 | 15.39 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 5.51e-18 | 3.6e-18 (gmin upper bound) | 66.5 | 67.9 | 40.1 | 13.34 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 24 | 1.00000 | 8.26e-07 | -0.115 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 23 | 1.00000 | 7.55e-07 | -0.110 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 26 | 1.00000 | 1.16e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 26 | 1.00000 | 1.08e-06 | -0.125 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 28 | 1.00000 | 2.61e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 28 | 1.00000 | 2.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 28 | 1.00000 | 3.51e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 3.55e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 4.42e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 28 | 1.00000 | 5.59e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 27 | 1.00000 | 1.48e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 3.49e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 2.79e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 3.64e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 3.09e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 3.42e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 2.89e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 2.73e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 2.87e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.68e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 1.72e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 4.69e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 9.37e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 1.33e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 4.38e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 6.8e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 25 | 1.00000 | 1.75e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 25 | 1.00000 | 2.13e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 6.22e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 2.67e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 2.47e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 2.11e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 1.00000 | 0.000345 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 0.000236 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 28 | 1.00000 | 0.00112 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 1.00000 | 0.000375 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 28 | 1.00000 | 0.00145 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.000366 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 27 | 1.00000 | 0.0015 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 27 | 1.00000 | 0.000281 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 27 | 1.00000 | 0.0015 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | low | 27 | 1.00000 | 0.000261 | -0.130 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 2.1e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 1.82e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 3.79e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 2.24e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 2.91e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 2.01e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 3e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 3.2e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 2.03e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.17e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 27 | 1.00000 | 0.00145 | -0.130 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | low | 27 | 1.00000 | 0.000211 | -0.130 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 1.03e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 27 | 1.00000 | 9.43e-07 | -0.130 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
