# Device monitor at ff_n40C_1v65

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 7.78e-17 | 2.18e-15 | 3.97e-18 (gmin upper bound) | 67.0 | 70.2 | 50.0 | 11.36 | 27 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.77e-17 | 8.89e-16 | 3.21e-18 (gmin upper bound) | 65.1 | 67.9 | 52.1 | 11.75 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.78e-16 | 7.02e-16 | 3.16e-18 (gmin upper bound) | 67.0 | 67.0 | 7.2 | 11.47 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.03e-16 | 8.16e-16 | 3.18e-18 (gmin upper bound) | 66.8 | 66.8 | 9.3 | 11.18 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 5.3e-16 | 8.47e-16 | 3.26e-18 (gmin upper bound) | 69.9 | 69.9 | 9.3 | 10.96 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.17e-16 | 6.44e-16 | 3.21e-18 (gmin upper bound) | 68.2 | 68.2 | 8.6 | 10.92 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 3.04e-16 | 4.25e-16 | 3.15e-18 (gmin upper bound) | 67.0 | 67.0 | 6.7 | 10.89 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.29e-16 | 3.49e-15 | 2.57e-18 (gmin upper bound) | 69.0 | 72.2 | 51.8 | 11.16 | 28 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 4.77e-14 | 1.23e-12 | 4.95e-13 | 70.3 | 71.8 | 77.6 | 8.13 | 29 pts, R2 0.99999 | 29 pts, R2 0.99993 |
| pfet_01v8_w0.55_l0.15 | twin | 3.01e-14 | 4.6e-12 | 8.67e-13 | 68.1 | 74.2 | 106.1 | 7.56 | 28 pts, R2 0.99999 | 30 pts, R2 0.99934 |
| pfet_01v8_w0.64_l0.15 | twin | 2.05e-14 | 9.68e-12 | 7.14e-13 | 68.7 | 78.1 | 130.8 | 7.24 | 28 pts, R2 1.00000 | no fit: R2 0.99873 under 0.999 |
| pfet_01v8_w0.79_l0.15 | twin | 1.11e-14 | 1.55e-11 | 6.81e-13 | 68.7 | 82.2 | 153.3 | 7.02 | 28 pts, R2 1.00000 | no fit: R2 0.99783 under 0.999; residual 0.060 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | twin | 9.24e-15 | 1.69e-11 | 6.73e-13 | 68.7 | 83.4 | 159.0 | 6.97 | 28 pts, R2 1.00000 | no fit: R2 0.99762 under 0.999; residual 0.062 decade over 0.05 |
| pfet_01v8_w0.87_l0.59 | twin | 8.44e-22 | 1.06e-21 | 1.58e-13 | 60.3 | 60.3 | 6.1 | 16.43 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.39e-22 | 1.61e-22 | 8.37e-14 | 59.6 | 59.6 | 4.5 | 17.00 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 4.52e-23 | 5.09e-23 | 1.29e-13 | 59.0 | 59.0 | 3.6 | 17.21 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 5.29e-23 | 6.07e-23 | 8.11e-14 | 60.1 | 60.1 | 4.3 | 16.95 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 2.79e-23 | 3.22e-23 | 7.54e-14 | 60.0 | 60.0 | 4.5 | 17.01 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 5.53e-15 | 2.15e-11 | 6.51e-13 | 68.6 | 86.0 | 175.6 | 6.81 | 28 pts, R2 1.00000 | no fit: R2 0.99709 under 0.999; residual 0.066 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 8.14e-18 | 6.19e-17 | 1.54e-12 | 60.6 | 60.6 | 43.8 | 12.30 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 6.94e-18 | 6.3e-17 | 6.1e-13 | 60.6 | 60.6 | 48.3 | 12.30 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.98e-18 | 4.39e-17 | 8e-13 | 60.9 | 60.9 | 65.2 | 12.44 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 6.19e-19 | 3.02e-17 | 7.41e-13 | 61.0 | 61.0 | 79.1 | 12.58 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 4.49e-19 | 2.76e-17 | 7.26e-13 | 61.1 | 61.1 | 83.0 | 12.61 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.44e-23 | 4.01e-23 | 1.8e-13 | 61.6 | 61.6 | 3.6 | 17.76 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.46e-24 | 7.7e-24 | 2.81e-13 | 60.5 | 60.5 | 4.4 | 18.23 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 5.7e-24 | 6.57e-24 | 1.09e-13 | 62.3 | 62.3 | 3.9 | 18.00 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.14e-24 | 1.37e-24 | 1.08e-13 | 59.7 | 59.7 | 5.3 | 18.51 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 3.95e-25 | 4.73e-25 | 3.44e-14 | 58.4 | 58.4 | 5.3 | 18.75 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.9e-19 | 2.23e-17 | 6.88e-13 | 61.2 | 61.2 | 93.9 | 12.67 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 8.53e-16 | 3.33e-14 | 1.63e-17 (gmin upper bound) | 63.5 | 68.0 | 51.5 | 10.27 | 26 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 29 | 1.00000 | 2.91e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 2.19e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 28 | 1.00000 | 2.33e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 27 | 1.00000 | 1.92e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 27 | 1.00000 | 6e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 27 | 1.00000 | 5.7e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 29 | 1.00000 | 3.16e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 28 | 1.00000 | 2.54e-06 | -0.135 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 2.72e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 1.6e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 2.5e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 1.47e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 1.56e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 7.01e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 1.06e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 9.68e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.98e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 2.97e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 1.7e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 2.51e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 5.31e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 9.65e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 2.65e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 24 | 1.00000 | 4.38e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 24 | 1.00000 | 8.09e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 5.57e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 1.15e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 7.75e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 1.83e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 29 | 0.99993 | 0.0119 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 29 | 0.99999 | 0.00369 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 30 | 0.99934 | 0.0343 | -0.145 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 0.99999 | 0.00387 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 32 | 0.99873 | 0.0474 | -0.155 to 0.000 | does not fit: R2 0.99873 under 0.999 |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.00306 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 34 | 0.99783 | 0.0605 | -0.165 to 0.000 | does not fit: R2 0.99783 under 0.999; residual 0.060 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | low | 28 | 1.00000 | 0.00234 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 34 | 0.99762 | 0.0616 | -0.165 to 0.000 | does not fit: R2 0.99762 under 0.999; residual 0.062 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | low | 28 | 1.00000 | 0.00215 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 1.34e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 2.15e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 4.22e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 3.76e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 1.36e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 3.19e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 9.45e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 1.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 1.96e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 35 | 0.99709 | 0.0665 | -0.170 to 0.000 | does not fit: R2 0.99709 under 0.999; residual 0.066 decade over 0.05 |
| pfet_01v8_w1_l0.15 | low | 28 | 1.00000 | 0.0017 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 7.76e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 26 | 1.00000 | 5.34e-06 | -0.125 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
