# Device monitor at tt_100C_1v80

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 6.39e-13 | 7.29e-12 | 2.44e-12 | 101.5 | 106.4 | 55.9 | 7.74 | 41 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 9.52e-13 | 1.06e-11 | 2.27e-12 | 104.5 | 109.4 | 57.6 | 7.57 | 42 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.05e-12 | 6.06e-12 | 2.23e-12 | 108.6 | 108.6 | 11.1 | 7.41 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 3.73e-12 | 6e-12 | 2.23e-12 | 108.2 | 108.2 | 13.2 | 7.21 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 4.18e-12 | 6.97e-12 | 2.23e-12 | 112.0 | 112.0 | 14.8 | 6.88 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 2.78e-12 | 4.32e-12 | 2.23e-12 | 109.5 | 109.5 | 12.6 | 6.93 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 1.74e-12 | 2.44e-12 | 2.22e-12 | 107.8 | 107.8 | 9.6 | 6.96 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.19e-12 | 1.3e-11 | 2.13e-12 | 106.0 | 110.9 | 58.2 | 7.50 | 43 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 4.41e-10 | 2.33e-09 | 5.14e-12 | 117.6 | 117.8 | 55.6 | 4.93 | 48 pts, R2 0.99968 | 48 pts, R2 0.99966 |
| pfet_01v8_w0.55_l0.15 | twin | 5.28e-10 | 5.64e-09 | 4.34e-12 | 117.9 | 118.8 | 85.1 | 4.55 | 48 pts, R2 0.99953 | 47 pts, R2 0.99947 |
| pfet_01v8_w0.64_l0.15 | twin | 5.23e-10 | 7.78e-09 | 3.95e-12 | 117.5 | 119.0 | 100.0 | 4.41 | 48 pts, R2 0.99950 | 48 pts, R2 0.99936 |
| pfet_01v8_w0.79_l0.15 | twin | 4.69e-10 | 1e-08 | 3.51e-12 | 116.8 | 119.6 | 116.1 | 4.30 | 47 pts, R2 0.99951 | 48 pts, R2 0.99921 |
| pfet_01v8_w0.84_l0.15 | twin | 4.49e-10 | 1.05e-08 | 3.39e-12 | 116.5 | 119.7 | 120.0 | 4.28 | 47 pts, R2 0.99951 | 48 pts, R2 0.99918 |
| pfet_01v8_w0.87_l0.59 | twin | 1.85e-14 | 2.45e-14 | 2.14e-12 | 96.4 | 96.4 | 7.6 | 9.25 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 5.23e-15 | 6.55e-15 | 1.97e-12 | 95.3 | 95.3 | 6.5 | 9.56 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 1.58e-15 | 1.89e-15 | 2.06e-12 | 94.7 | 94.7 | 5.5 | 9.81 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 1.19e-15 | 1.43e-15 | 1.89e-12 | 96.4 | 96.4 | 6.0 | 9.76 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 7.96e-16 | 9.57e-16 | 1.89e-12 | 96.1 | 96.1 | 6.4 | 9.71 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 3.93e-10 | 1.15e-08 | 3.11e-12 | 115.6 | 120.0 | 129.6 | 4.23 | 47 pts, R2 0.99955 | 48 pts, R2 0.99910 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 9.87e-13 | 3.76e-12 | 7.99e-12 | 97.2 | 97.2 | 34.4 | 7.57 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 1.77e-12 | 8.42e-12 | 4.85e-12 | 97.2 | 97.3 | 40.3 | 7.22 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.49e-12 | 8.45e-12 | 4.35e-12 | 97.2 | 97.3 | 44.9 | 7.23 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.08e-12 | 7.29e-12 | 3.77e-12 | 97.2 | 97.2 | 49.2 | 7.30 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 9.77e-13 | 6.86e-12 | 3.62e-12 | 97.2 | 97.2 | 50.2 | 7.33 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 1.56e-15 | 1.95e-15 | 2.46e-12 | 98.9 | 98.9 | 6.0 | 10.26 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 3.5e-16 | 4.42e-16 | 2.73e-12 | 96.8 | 96.8 | 6.4 | 10.63 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 2.18e-16 | 2.66e-16 | 2.23e-12 | 99.8 | 99.8 | 5.8 | 10.58 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 9.11e-17 | 1.13e-16 | 2.2e-12 | 95.8 | 95.8 | 6.5 | 10.78 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 4.01e-17 | 4.94e-17 | 2e-12 | 93.8 | 93.8 | 6.5 | 10.92 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 7.35e-13 | 5.66e-12 | 3.25e-12 | 97.1 | 97.2 | 52.5 | 7.41 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 9.99e-13 | 1.13e-11 | 2.6e-12 | 98.9 | 103.7 | 54.5 | 7.62 | 40 pts, R2 1.00000 | 42 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 43 | 1.00000 | 8.08e-05 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 41 | 1.00000 | 6.6e-05 | -0.200 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 44 | 1.00000 | 9.68e-05 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 42 | 1.00000 | 7.98e-05 | -0.205 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 44 | 1.00000 | 0.000322 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 44 | 1.00000 | 0.000312 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 44 | 1.00000 | 0.000395 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 44 | 1.00000 | 0.000395 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 45 | 1.00000 | 0.00056 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 45 | 1.00000 | 0.000559 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 44 | 1.00000 | 0.000551 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 44 | 1.00000 | 0.00055 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 44 | 1.00000 | 0.00058 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 44 | 1.00000 | 0.00058 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 45 | 1.00000 | 0.000106 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 43 | 1.00000 | 8.74e-05 | -0.210 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 39 | 1.00000 | 0.00092 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 39 | 1.00000 | 0.000694 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 39 | 1.00000 | 0.00128 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 39 | 1.00000 | 0.000964 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 39 | 1.00000 | 0.00114 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 39 | 1.00000 | 0.000863 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 39 | 1.00000 | 0.000948 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 39 | 1.00000 | 0.000715 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 39 | 1.00000 | 0.000895 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 39 | 1.00000 | 0.000675 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 40 | 1.00000 | 1.65e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 40 | 1.00000 | 1.94e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 39 | 1.00000 | 4.79e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 39 | 1.00000 | 7.13e-06 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 40 | 1.00000 | 4.71e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 40 | 1.00000 | 1.4e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 39 | 1.00000 | 0.000125 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 39 | 1.00000 | 4.98e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 38 | 1.00000 | 0.000214 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 38 | 1.00000 | 0.00012 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 39 | 1.00000 | 0.000761 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 39 | 1.00000 | 0.000574 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 48 | 0.99966 | 0.0265 | -0.285 to -0.050 | fits |
| pfet_01v8_w0.42_l0.15 | low | 48 | 0.99968 | 0.026 | -0.235 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 47 | 0.99947 | 0.0316 | -0.345 to -0.115 | fits |
| pfet_01v8_w0.55_l0.15 | low | 48 | 0.99953 | 0.031 | -0.235 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 48 | 0.99936 | 0.0352 | -0.375 to -0.140 | fits |
| pfet_01v8_w0.64_l0.15 | low | 48 | 0.99950 | 0.0321 | -0.235 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 48 | 0.99921 | 0.0385 | -0.395 to -0.160 | fits |
| pfet_01v8_w0.79_l0.15 | low | 47 | 0.99951 | 0.0312 | -0.230 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 48 | 0.99918 | 0.0391 | -0.400 to -0.165 | fits |
| pfet_01v8_w0.84_l0.15 | low | 47 | 0.99951 | 0.031 | -0.230 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 39 | 1.00000 | 0.000118 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 39 | 1.00000 | 0.000117 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 39 | 1.00000 | 8.76e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 39 | 1.00000 | 8.8e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 38 | 1.00000 | 6.43e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 38 | 1.00000 | 6.59e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 39 | 1.00000 | 5.99e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 39 | 1.00000 | 6.13e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 39 | 1.00000 | 6.63e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 39 | 1.00000 | 6.85e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 48 | 0.99910 | 0.0408 | -0.410 to -0.175 | fits |
| pfet_01v8_w1_l0.15 | low | 47 | 0.99955 | 0.0303 | -0.230 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 42 | 1.00000 | 9.68e-05 | -0.205 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 40 | 1.00000 | 7.96e-05 | -0.195 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
