# Device monitor at ff_n40C_1v56

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 7.78e-17 | 1.96e-15 | 3.75e-18 (gmin upper bound) | 67.0 | 70.0 | 51.5 | 11.36 | 27 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.77e-17 | 8.02e-16 | 3.04e-18 (gmin upper bound) | 65.1 | 67.7 | 53.8 | 11.74 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.78e-16 | 6.94e-16 | 2.93e-18 (gmin upper bound) | 67.0 | 67.0 | 7.4 | 11.41 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.03e-16 | 8.03e-16 | 2.94e-18 (gmin upper bound) | 66.8 | 66.8 | 9.5 | 11.12 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 5.3e-16 | 8.32e-16 | 3e-18 (gmin upper bound) | 69.9 | 69.9 | 9.5 | 10.90 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.17e-16 | 6.33e-16 | 2.97e-18 (gmin upper bound) | 68.2 | 68.2 | 8.8 | 10.86 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 3.04e-16 | 4.2e-16 | 2.94e-18 (gmin upper bound) | 67.0 | 67.0 | 6.8 | 10.83 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.29e-16 | 3.15e-15 | 2.43e-18 (gmin upper bound) | 69.0 | 72.0 | 53.4 | 11.15 | 28 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 4.77e-14 | 1.05e-12 | 2.38e-13 | 70.3 | 71.7 | 78.4 | 8.13 | 29 pts, R2 0.99999 | 29 pts, R2 0.99994 |
| pfet_01v8_w0.55_l0.15 | twin | 3.01e-14 | 3.62e-12 | 4.18e-13 | 68.1 | 73.4 | 106.6 | 7.59 | 28 pts, R2 0.99999 | 30 pts, R2 0.99946 |
| pfet_01v8_w0.64_l0.15 | twin | 2.05e-14 | 7.34e-12 | 3.44e-13 | 68.7 | 77.0 | 131.3 | 7.29 | 28 pts, R2 1.00000 | no fit: R2 0.99899 under 0.999 |
| pfet_01v8_w0.79_l0.15 | twin | 1.11e-14 | 1.14e-11 | 3.28e-13 | 68.7 | 80.3 | 153.9 | 7.08 | 28 pts, R2 1.00000 | no fit: R2 0.99826 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | twin | 9.24e-15 | 1.24e-11 | 3.24e-13 | 68.7 | 81.3 | 159.5 | 7.03 | 28 pts, R2 1.00000 | no fit: R2 0.99809 under 0.999; residual 0.056 decade over 0.05 |
| pfet_01v8_w0.87_l0.59 | twin | 8.44e-22 | 1.05e-21 | 7.62e-14 | 60.3 | 60.3 | 6.3 | 16.31 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.39e-22 | 1.61e-22 | 4.03e-14 | 59.6 | 59.6 | 4.7 | 16.87 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 4.52e-23 | 5.08e-23 | 6.23e-14 | 59.0 | 59.0 | 3.8 | 17.07 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 5.29e-23 | 6.05e-23 | 3.86e-14 | 60.1 | 60.1 | 4.4 | 16.82 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 2.79e-23 | 3.2e-23 | 3.59e-14 | 60.0 | 60.0 | 4.6 | 16.87 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 5.53e-15 | 1.55e-11 | 3.14e-13 | 68.6 | 83.4 | 176.2 | 6.88 | 28 pts, R2 1.00000 | no fit: R2 0.99764 under 0.999; residual 0.061 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 8.14e-18 | 5.65e-17 | 7.42e-13 | 60.6 | 60.6 | 44.5 | 12.25 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 6.94e-18 | 5.72e-17 | 2.94e-13 | 60.6 | 60.6 | 49.2 | 12.25 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.98e-18 | 3.84e-17 | 3.85e-13 | 60.9 | 60.9 | 66.4 | 12.42 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 6.19e-19 | 2.56e-17 | 3.57e-13 | 61.0 | 61.0 | 80.5 | 12.57 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 4.49e-19 | 2.31e-17 | 3.5e-13 | 61.1 | 61.1 | 84.5 | 12.61 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.44e-23 | 4e-23 | 8.65e-14 | 61.6 | 61.6 | 3.8 | 17.62 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.46e-24 | 7.67e-24 | 1.35e-13 | 60.5 | 60.5 | 4.6 | 18.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 5.7e-24 | 6.55e-24 | 5.23e-14 | 62.3 | 62.3 | 4.0 | 17.85 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.14e-24 | 1.37e-24 | 5.2e-14 | 59.7 | 59.7 | 5.5 | 18.36 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 3.95e-25 | 4.71e-25 | 1.37e-14 | 58.4 | 58.4 | 5.4 | 18.60 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.9e-19 | 1.82e-17 | 3.31e-13 | 61.2 | 61.2 | 95.6 | 12.69 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 8.53e-16 | 2.95e-14 | 1.03e-17 (gmin upper bound) | 63.5 | 67.7 | 53.0 | 10.28 | 26 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 29 | 1.00000 | 2.88e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 2.19e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 28 | 1.00000 | 2.32e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 27 | 1.00000 | 1.92e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 27 | 1.00000 | 5.98e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 27 | 1.00000 | 5.7e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 29 | 1.00000 | 3.13e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 28 | 1.00000 | 2.54e-06 | -0.135 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 2.64e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 1.6e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 2.43e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 1.47e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 1.49e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 7.01e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 1e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 9.06e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.98e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 1.72e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 1.7e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 1.35e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 5.31e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 5.14e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 2.65e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 24 | 1.00000 | 2.3e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 24 | 1.00000 | 8.09e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 2.48e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 1.15e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 7.14e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 1.83e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 29 | 0.99994 | 0.0112 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 29 | 0.99999 | 0.00369 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 30 | 0.99946 | 0.0316 | -0.145 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 0.99999 | 0.00387 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 31 | 0.99899 | 0.0417 | -0.150 to 0.000 | does not fit: R2 0.99899 under 0.999 |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.00306 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 33 | 0.99826 | 0.0545 | -0.160 to 0.000 | does not fit: R2 0.99826 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | low | 28 | 1.00000 | 0.00234 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 33 | 0.99809 | 0.0559 | -0.160 to 0.000 | does not fit: R2 0.99809 under 0.999; residual 0.056 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | low | 28 | 1.00000 | 0.00215 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 1.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 2.15e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 3.08e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 3.76e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 7.75e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 3.19e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 4.64e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 1.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 1.1e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 34 | 0.99764 | 0.0614 | -0.165 to 0.000 | does not fit: R2 0.99764 under 0.999; residual 0.061 decade over 0.05 |
| pfet_01v8_w1_l0.15 | low | 28 | 1.00000 | 0.0017 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 7.65e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 26 | 1.00000 | 5.34e-06 | -0.125 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
