# Device monitor at ff_n40C_1v95

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 7.78e-17 | 3.05e-15 | 4.68e-18 (gmin upper bound) | 67.0 | 70.8 | 45.8 | 11.36 | 27 pts, R2 1.00000 | 29 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.77e-17 | 1.23e-15 | 3.79e-18 (gmin upper bound) | 65.1 | 68.4 | 47.4 | 11.76 | 27 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.78e-16 | 7.3e-16 | 4.51e-18 (gmin upper bound) | 67.0 | 67.0 | 6.7 | 11.62 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.03e-16 | 8.61e-16 | 4.58e-18 (gmin upper bound) | 66.8 | 66.8 | 8.7 | 11.33 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 5.3e-16 | 8.96e-16 | 4.69e-18 (gmin upper bound) | 69.9 | 69.9 | 8.8 | 11.12 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.17e-16 | 6.79e-16 | 4.4e-18 (gmin upper bound) | 68.2 | 68.2 | 8.1 | 11.09 | 28 pts, R2 1.00000 | 28 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 3.04e-16 | 4.43e-16 | 4.11e-18 (gmin upper bound) | 67.0 | 67.0 | 6.3 | 11.07 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.29e-16 | 4.82e-15 | 3.03e-18 (gmin upper bound) | 69.0 | 72.8 | 47.3 | 11.16 | 28 pts, R2 1.00000 | 30 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 4.77e-14 | 2.07e-12 | 3.64e-12 | 70.3 | 72.3 | 75.4 | 8.10 | 29 pts, R2 0.99999 | 29 pts, R2 0.99989 |
| pfet_01v8_w0.55_l0.15 | twin | 3.01e-14 | 9.83e-12 | 6.38e-12 | 68.1 | 77.3 | 104.7 | 7.43 | 28 pts, R2 0.99999 | no fit: R2 0.99878 under 0.999 |
| pfet_01v8_w0.64_l0.15 | twin | 2.05e-14 | 2.29e-11 | 5.25e-12 | 68.7 | 83.3 | 129.3 | 7.06 | 28 pts, R2 1.00000 | no fit: R2 0.99763 under 0.999; residual 0.062 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | twin | 1.11e-14 | 3.93e-11 | 5.01e-12 | 68.7 | 89.9 | 151.9 | 6.80 | 28 pts, R2 1.00000 | no fit: R2 0.99629 under 0.999; residual 0.074 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | twin | 9.24e-15 | 4.36e-11 | 4.94e-12 | 68.7 | 92.0 | 157.5 | 6.74 | 28 pts, R2 1.00000 | no fit: R2 0.99611 under 0.999; residual 0.073 decade over 0.05 |
| pfet_01v8_w0.87_l0.59 | twin | 8.44e-22 | 1.07e-21 | 1.17e-12 | 60.3 | 60.3 | 5.5 | 16.74 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.39e-22 | 1.62e-22 | 6.16e-13 | 59.6 | 59.6 | 4.0 | 17.32 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 4.52e-23 | 5.11e-23 | 9.52e-13 | 59.0 | 59.0 | 3.2 | 17.54 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 5.29e-23 | 6.13e-23 | 6.15e-13 | 60.1 | 60.1 | 3.9 | 17.29 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 2.79e-23 | 3.26e-23 | 5.74e-13 | 60.0 | 60.0 | 4.0 | 17.35 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 5.53e-15 | 5.9e-11 | 4.78e-12 | 68.6 | 96.0 | 174.1 | 6.54 | 28 pts, R2 1.00000 | no fit: R2 0.99558 under 0.999; residual 0.082 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 8.14e-18 | 8.3e-17 | 1.13e-11 | 60.6 | 60.6 | 41.7 | 12.37 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 6.94e-18 | 8.61e-17 | 4.49e-12 | 60.6 | 60.6 | 45.8 | 12.36 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.98e-18 | 6.74e-17 | 5.89e-12 | 60.9 | 60.9 | 61.6 | 12.45 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 6.19e-19 | 5.2e-17 | 5.46e-12 | 61.0 | 61.0 | 74.8 | 12.53 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 4.49e-19 | 4.9e-17 | 5.35e-12 | 61.1 | 61.1 | 78.6 | 12.55 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.44e-23 | 4.04e-23 | 1.32e-12 | 61.6 | 61.6 | 3.2 | 18.09 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.46e-24 | 7.78e-24 | 2.07e-12 | 60.5 | 60.5 | 3.9 | 18.58 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 5.7e-24 | 6.62e-24 | 7.99e-13 | 62.3 | 62.3 | 3.4 | 18.36 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.14e-24 | 1.4e-24 | 7.95e-13 | 59.7 | 59.7 | 4.9 | 18.86 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 3.95e-25 | 4.82e-25 | 3.92e-13 | 58.4 | 58.4 | 4.9 | 19.11 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.9e-19 | 4.4e-17 | 5.06e-12 | 61.2 | 61.2 | 89.1 | 12.56 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 8.53e-16 | 4.86e-14 | 8.28e-17 (gmin upper bound) | 63.5 | 68.8 | 47.4 | 10.24 | 26 pts, R2 1.00000 | 28 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 29 | 1.00000 | 3e-06 | -0.140 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 27 | 1.00000 | 2.19e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 28 | 1.00000 | 2.39e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 27 | 1.00000 | 1.92e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 27 | 1.00000 | 6.06e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 27 | 1.00000 | 5.7e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 27 | 1.00000 | 7.59e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 28 | 1.00000 | 6.53e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 28 | 1.00000 | 8.74e-06 | -0.135 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 27 | 1.00000 | 1.1e-05 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 30 | 1.00000 | 3.44e-06 | -0.145 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 28 | 1.00000 | 2.54e-06 | -0.135 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 1.00000 | 3.01e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 25 | 1.00000 | 1.6e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 25 | 1.00000 | 2.76e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 25 | 1.00000 | 1.47e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 25 | 1.00000 | 1.82e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 25 | 1.00000 | 7.01e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 25 | 1.00000 | 1.3e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 25 | 1.00000 | 3.59e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 25 | 1.00000 | 1.21e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 25 | 1.00000 | 2.98e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 25 | 1.00000 | 1.66e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 25 | 1.00000 | 1.7e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 25 | 1.00000 | 0.000146 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 25 | 1.00000 | 5.31e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 25 | 1.00000 | 5.65e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 25 | 1.00000 | 2.65e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 24 | 1.00000 | 0.00026 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 24 | 1.00000 | 8.09e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 24 | 1.00000 | 0.000473 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 24 | 1.00000 | 1.15e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 25 | 1.00000 | 1.02e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 25 | 1.00000 | 1.83e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 29 | 0.99989 | 0.0145 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 29 | 0.99999 | 0.00369 | -0.140 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 31 | 0.99878 | 0.0452 | -0.150 to 0.000 | does not fit: R2 0.99878 under 0.999 |
| pfet_01v8_w0.55_l0.15 | low | 28 | 0.99999 | 0.00387 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 34 | 0.99763 | 0.0616 | -0.165 to 0.000 | does not fit: R2 0.99763 under 0.999; residual 0.062 decade over 0.05 |
| pfet_01v8_w0.64_l0.15 | low | 28 | 1.00000 | 0.00306 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 37 | 0.99629 | 0.0736 | -0.180 to 0.000 | does not fit: R2 0.99629 under 0.999; residual 0.074 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | low | 28 | 1.00000 | 0.00234 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 37 | 0.99611 | 0.0735 | -0.180 to 0.000 | does not fit: R2 0.99611 under 0.999; residual 0.073 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | low | 28 | 1.00000 | 0.00215 | -0.135 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 25 | 1.00000 | 5.95e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 25 | 1.00000 | 2.15e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 24 | 1.00000 | 1.98e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 24 | 1.00000 | 3.76e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 24 | 1.00000 | 9.45e-06 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 24 | 1.00000 | 3.19e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 25 | 1.00000 | 6.05e-06 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 25 | 1.00000 | 1.44e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 25 | 1.00000 | 1.11e-05 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 25 | 1.00000 | 2.72e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 39 | 0.99558 | 0.0821 | -0.190 to 0.000 | does not fit: R2 0.99558 under 0.999; residual 0.082 decade over 0.05 |
| pfet_01v8_w1_l0.15 | low | 28 | 1.00000 | 0.0017 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 28 | 1.00000 | 8.13e-06 | -0.135 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 26 | 1.00000 | 5.34e-06 | -0.125 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
