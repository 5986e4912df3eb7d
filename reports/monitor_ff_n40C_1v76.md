# Device monitor at ff_n40C_1v76

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 7.78e-17 | 2.47e-15 | 4.23e-18 (gmin upper bound) | 67.0 | 70.4 | 48.3 | 11.37 | 27 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.77e-17 | 1.01e-15 | 3.42e-18 (gmin upper bound) | 65.1 | 68.1 | 50.2 | 11.76 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.78e-16 | 7.13e-16 | 3.52e-18 (gmin upper bound) | 67.0 | 67.0 | 7.0 | 11.53 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.03e-16 | 8.33e-16 | 3.55e-18 (gmin upper bound) | 66.8 | 66.8 | 9.0 | 11.24 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 5.3e-16 | 8.65e-16 | 3.67e-18 (gmin upper bound) | 69.9 | 69.9 | 9.1 | 11.02 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.17e-16 | 6.57e-16 | 3.56e-18 (gmin upper bound) | 68.2 | 68.2 | 8.4 | 10.99 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 3.04e-16 | 4.32e-16 | 3.45e-18 (gmin upper bound) | 67.0 | 67.0 | 6.5 | 10.96 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.29e-16 | 3.94e-15 | 2.74e-18 (gmin upper bound) | 69.0 | 72.4 | 50.0 | 11.17 | 28 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 4.77e-14 | 1.49e-12 | 1.1e-12 | 70.3 | 72.0 | 76.8 | 8.13 | 29 pts, R2 0.99999 | 29 pts, R2 0.99992 |
| pfet_01v8_w0.55_l0.15 | twin | 3.01e-14 | 6.12e-12 | 1.93e-12 | 68.1 | 75.1 | 105.6 | 7.52 | 28 pts, R2 0.99999 | 31 pts, R2 0.99916 |
| pfet_01v8_w0.64_l0.15 | twin | 2.05e-14 | 1.34e-11 | 1.59e-12 | 68.7 | 79.7 | 130.2 | 7.18 | 28 pts, R2 1.00000 | no fit: R2 0.99835 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | twin | 1.11e-14 | 2.21e-11 | 1.52e-12 | 68.7 | 84.9 | 152.8 | 6.94 | 28 pts, R2 1.00000 | no fit: R2 0.99726 under 0.999; residual 0.066 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | twin | 9.24e-15 | 2.42e-11 | 1.5e-12 | 68.7 | 86.4 | 158.4 | 6.88 | 28 pts, R2 1.00000 | no fit: R2 0.99703 under 0.999; residual 0.067 decade over 0.05 |
| pfet_01v8_w0.87_l0.59 | twin | 8.44e-22 | 1.06e-21 | 3.53e-13 | 60.3 | 60.3 | 5.9 | 16.56 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.39e-22 | 1.62e-22 | 1.87e-13 | 59.6 | 59.6 | 4.3 | 17.14 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 4.52e-23 | 5.1e-23 | 2.88e-13 | 59.0 | 59.0 | 3.4 | 17.35 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 5.29e-23 | 6.09e-23 | 1.83e-13 | 60.1 | 60.1 | 4.1 | 17.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 2.79e-23 | 3.23e-23 | 1.7e-13 | 60.0 | 60.0 | 4.3 | 17.15 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 5.53e-15 | 3.16e-11 | 1.45e-12 | 68.6 | 89.7 | 175.0 | 6.71 | 28 pts, R2 1.00000 | no fit: R2 0.99649 under 0.999; residual 0.070 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 8.14e-18 | 6.9e-17 | 3.43e-12 | 60.6 | 60.6 | 43.0 | 12.33 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 6.94e-18 | 7.08e-17 | 1.36e-12 | 60.6 | 60.6 | 47.3 | 12.33 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.98e-18 | 5.15e-17 | 1.78e-12 | 60.9 | 60.9 | 63.8 | 12.45 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 6.19e-19 | 3.7e-17 | 1.65e-12 | 61.0 | 61.0 | 77.4 | 12.57 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 4.49e-19 | 3.41e-17 | 1.62e-12 | 61.1 | 61.1 | 81.2 | 12.60 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.44e-23 | 4.02e-23 | 4e-13 | 61.6 | 61.6 | 3.4 | 17.90 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.46e-24 | 7.73e-24 | 6.27e-13 | 60.5 | 60.5 | 4.2 | 18.38 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 5.7e-24 | 6.59e-24 | 2.42e-13 | 62.3 | 62.3 | 3.7 | 18.15 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.14e-24 | 1.38e-24 | 2.41e-13 | 59.7 | 59.7 | 5.2 | 18.66 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 3.95e-25 | 4.77e-25 | 9.27e-14 | 58.4 | 58.4 | 5.1 | 18.90 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.9e-19 | 2.87e-17 | 1.53e-12 | 61.2 | 61.2 | 92.0 | 12.64 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 8.53e-16 | 3.84e-14 | 2.98e-17 (gmin upper bound) | 63.5 | 68.3 | 49.9 | 10.26 | 26 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 29 | 1.00000 | 2.94e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 2.19e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 28 | 1.00000 | 2.36e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 27 | 1.00000 | 1.92e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 27 | 1.00000 | 6.02e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 27 | 1.00000 | 5.7e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 29 | 1.00000 | 3.2e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 28 | 1.00000 | 2.54e-06 | -0.135 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 2.82e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 1.6e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 2.6e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 1.47e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 1.65e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 7.01e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 1.15e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 1.05e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.98e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 5.82e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 1.7e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 5.05e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 5.31e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 1.95e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 2.65e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 24 | 1.00000 | 8.93e-05 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 24 | 1.00000 | 8.09e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 0.000133 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 1.15e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 8.56e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 1.83e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 29 | 0.99992 | 0.0128 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 29 | 0.99999 | 0.00369 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 31 | 0.99916 | 0.0396 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 28 | 0.99999 | 0.00387 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 33 | 0.99835 | 0.0537 | -0.160 to 0.000 | does not fit: R2 0.99835 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.00306 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 35 | 0.99726 | 0.0662 | -0.170 to 0.000 | does not fit: R2 0.99726 under 0.999; residual 0.066 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | low | 28 | 1.00000 | 0.00234 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 35 | 0.99703 | 0.0666 | -0.170 to 0.000 | does not fit: R2 0.99703 under 0.999; residual 0.067 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | low | 28 | 1.00000 | 0.00215 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 1.7e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 2.15e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 7.38e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 3.76e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 3.05e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 3.19e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 2.01e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 1.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 3.85e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 36 | 0.99649 | 0.0699 | -0.175 to 0.000 | does not fit: R2 0.99649 under 0.999; residual 0.070 decade over 0.05 |
| pfet_01v8_w1_l0.15 | low | 28 | 1.00000 | 0.0017 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 7.89e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 26 | 1.00000 | 5.34e-06 | -0.125 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
