# Device monitor at tt_025C_1v80

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 4.47e-15 | 7.19e-14 | 1.25e-15 | 81.1 | 85.0 | 47.3 | 9.79 | 33 pts, R2 1.00000 | 34 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 8.06e-15 | 1.25e-13 | 1.21e-15 | 83.5 | 87.4 | 48.8 | 9.55 | 34 pts, R2 1.00000 | 35 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 6.58e-14 | 9.88e-14 | 1.16e-15 | 86.7 | 86.7 | 9.0 | 9.28 | 35 pts, R2 1.00000 | 35 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 6.51e-14 | 1.06e-13 | 1.16e-15 | 86.4 | 86.4 | 11.0 | 9.05 | 35 pts, R2 1.00000 | 35 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 7.16e-14 | 1.22e-13 | 1.17e-15 | 89.4 | 89.4 | 12.4 | 8.74 | 36 pts, R2 1.00000 | 36 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 5.06e-14 | 8.01e-14 | 1.14e-15 | 87.4 | 87.4 | 10.5 | 8.76 | 35 pts, R2 1.00000 | 35 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 3.39e-14 | 4.78e-14 | 1.12e-15 | 86.1 | 86.1 | 7.9 | 8.77 | 35 pts, R2 1.00000 | 35 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.15e-14 | 1.74e-13 | 1.17e-15 | 84.7 | 88.6 | 49.3 | 9.42 | 34 pts, R2 1.00000 | 36 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 3.34e-12 | 2.73e-11 | 2.74e-12 | 89.6 | 91.0 | 57.3 | 6.82 | 36 pts, R2 0.99998 | 37 pts, R2 0.99991 |
| pfet_01v8_w0.55_l0.15 | twin | 3.79e-12 | 1.06e-10 | 2.22e-12 | 89.0 | 94.9 | 85.9 | 6.24 | 36 pts, R2 0.99996 | 39 pts, R2 0.99944 |
| pfet_01v8_w0.64_l0.15 | twin | 3.33e-12 | 1.67e-10 | 1.94e-12 | 88.4 | 97.2 | 100.4 | 6.05 | 36 pts, R2 0.99997 | 40 pts, R2 0.99902 |
| pfet_01v8_w0.79_l0.15 | twin | 2.49e-12 | 2.35e-10 | 1.63e-12 | 87.6 | 100.0 | 116.0 | 5.90 | 36 pts, R2 0.99997 | no fit: R2 0.99848 under 0.999; residual 0.052 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | twin | 2.26e-12 | 2.5e-10 | 1.55e-12 | 87.4 | 100.7 | 119.7 | 5.87 | 35 pts, R2 0.99997 | no fit: R2 0.99835 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.87_l0.59 | twin | 1.18e-17 | 1.5e-17 | 4.65e-13 | 77.0 | 77.0 | 6.2 | 12.43 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 2.8e-18 | 3.36e-18 | 2.97e-13 | 76.1 | 76.1 | 5.0 | 12.83 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 9.19e-19 | 1.06e-18 | 3.9e-13 | 75.6 | 75.6 | 4.3 | 13.05 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 8.33e-19 | 9.73e-19 | 2.18e-13 | 77.0 | 77.0 | 4.8 | 12.91 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 5.07e-19 | 5.93e-19 | 2.22e-13 | 76.7 | 76.7 | 5.2 | 12.91 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.7e-12 | 2.79e-10 | 1.35e-12 | 86.9 | 102.4 | 128.8 | 5.82 | 35 pts, R2 0.99998 | no fit: R2 0.99805 under 0.999; residual 0.057 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.23e-15 | 5.62e-15 | 5.35e-12 | 77.5 | 77.5 | 33.2 | 10.37 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 1.73e-15 | 1.01e-14 | 2.57e-12 | 77.5 | 77.5 | 39.1 | 10.11 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.3e-15 | 9.26e-15 | 2.23e-12 | 77.5 | 77.5 | 43.5 | 10.16 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 7.98e-16 | 6.91e-15 | 1.84e-12 | 77.5 | 77.5 | 47.6 | 10.29 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 6.89e-16 | 6.23e-15 | 1.75e-12 | 77.5 | 77.5 | 48.5 | 10.33 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 6.13e-19 | 7.36e-19 | 6.12e-13 | 79.0 | 79.0 | 4.3 | 13.65 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 1.27e-19 | 1.55e-19 | 8.83e-13 | 77.3 | 77.3 | 4.8 | 14.07 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 9.64e-20 | 1.14e-19 | 3.84e-13 | 79.7 | 79.7 | 4.3 | 13.92 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 3.1e-20 | 3.78e-20 | 3.54e-13 | 76.5 | 76.6 | 5.4 | 14.23 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 1.25e-20 | 1.51e-20 | 1.47e-13 | 75.0 | 75.0 | 5.5 | 14.41 | 30 pts, R2 1.00000 | 30 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 4.56e-16 | 4.57e-15 | 1.5e-12 | 77.5 | 77.5 | 50.6 | 10.47 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 7.07e-15 | 1.13e-13 | 1.36e-15 | 79.0 | 82.9 | 46.1 | 9.66 | 32 pts, R2 1.00000 | 34 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 34 | 1.00000 | 1.13e-05 | -0.165 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 33 | 1.00000 | 9.01e-06 | -0.160 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 35 | 1.00000 | 1.43e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 34 | 1.00000 | 1.15e-05 | -0.165 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 35 | 1.00000 | 4.81e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 35 | 1.00000 | 4.63e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 35 | 1.00000 | 6.03e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 35 | 1.00000 | 6.03e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 36 | 1.00000 | 7.36e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 36 | 1.00000 | 7.36e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 35 | 1.00000 | 7.9e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 35 | 1.00000 | 7.9e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 35 | 1.00000 | 9.05e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 35 | 1.00000 | 9.05e-05 | -0.170 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 36 | 1.00000 | 1.63e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 34 | 1.00000 | 1.27e-05 | -0.165 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 32 | 1.00000 | 8.42e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 32 | 1.00000 | 5.9e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 32 | 1.00000 | 0.000102 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 32 | 1.00000 | 7.16e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 32 | 1.00000 | 8.59e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 32 | 1.00000 | 6.02e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 32 | 1.00000 | 6.51e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 32 | 1.00000 | 4.56e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 32 | 1.00000 | 5.99e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 32 | 1.00000 | 4.19e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 32 | 1.00000 | 6.47e-06 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 32 | 1.00000 | 7.71e-07 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 31 | 1.00000 | 4.37e-05 | -0.150 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 31 | 1.00000 | 4.88e-07 | -0.150 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 32 | 1.00000 | 2.68e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 32 | 1.00000 | 5.05e-07 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 31 | 1.00000 | 7.6e-05 | -0.150 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 31 | 1.00000 | 4.52e-07 | -0.150 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 30 | 1.00000 | 8.66e-05 | -0.145 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 30 | 1.00000 | 3.93e-07 | -0.145 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 32 | 1.00000 | 4.76e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 32 | 1.00000 | 3.33e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 37 | 0.99991 | 0.0133 | -0.180 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 36 | 0.99998 | 0.00704 | -0.175 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 39 | 0.99944 | 0.0335 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 36 | 0.99996 | 0.00874 | -0.175 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 40 | 0.99902 | 0.0432 | -0.195 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | low | 36 | 0.99997 | 0.00858 | -0.175 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 41 | 0.99848 | 0.0524 | -0.200 to 0.000 | does not fit: R2 0.99848 under 0.999; residual 0.052 decade over 0.05 |
| pfet_01v8_w0.79_l0.15 | low | 36 | 0.99997 | 0.00783 | -0.175 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 41 | 0.99835 | 0.0538 | -0.200 to 0.000 | does not fit: R2 0.99835 under 0.999; residual 0.054 decade over 0.05 |
| pfet_01v8_w0.84_l0.15 | low | 35 | 0.99997 | 0.00727 | -0.170 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 31 | 1.00000 | 6.57e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 31 | 1.00000 | 6.61e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 31 | 1.00000 | 4.22e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 31 | 1.00000 | 4.5e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 31 | 1.00000 | 2.54e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 31 | 1.00000 | 3.75e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 31 | 1.00000 | 2.96e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 31 | 1.00000 | 3.65e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 31 | 1.00000 | 2.75e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 31 | 1.00000 | 3.92e-06 | -0.150 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 41 | 0.99805 | 0.0566 | -0.200 to 0.000 | does not fit: R2 0.99805 under 0.999; residual 0.057 decade over 0.05 |
| pfet_01v8_w1_l0.15 | low | 35 | 0.99998 | 0.00653 | -0.170 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 34 | 1.00000 | 1.43e-05 | -0.165 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 32 | 1.00000 | 1.09e-05 | -0.155 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
