# Device monitor at ff_100C_1v95

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.61e-12 | 6.1e-11 | 2.44e-12 | 107.2 | 113.3 | 65.7 | 6.98 | 43 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.67e-12 | 3.41e-11 | 2.26e-12 | 104.3 | 109.5 | 68.4 | 7.22 | 42 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 6.75e-12 | 1.01e-11 | 2.24e-12 | 107.3 | 107.3 | 10.0 | 7.33 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.98e-12 | 9.63e-12 | 2.23e-12 | 107.1 | 107.1 | 12.0 | 7.10 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 6.98e-12 | 1.1e-11 | 2.24e-12 | 112.0 | 112.0 | 12.2 | 6.79 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.6e-12 | 7.04e-12 | 2.23e-12 | 109.4 | 109.4 | 11.2 | 6.84 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 2.83e-12 | 3.96e-12 | 2.23e-12 | 107.4 | 107.4 | 8.8 | 6.88 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 3.49e-12 | 5.93e-11 | 2.12e-12 | 110.5 | 116.5 | 68.1 | 6.99 | 45 pts, R2 1.00000 | 47 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.94e-09 | 1.52e-08 | 6.23e-12 | 121.9 | 118.7 | 71.3 | 4.29 | 49 pts, R2 0.99942 | 48 pts, R2 0.99970 |
| pfet_01v8_w0.55_l0.15 | twin | 1.83e-09 | 2.8e-08 | 9.05e-12 | 120.5 | 118.5 | 104.7 | 4.01 | 48 pts, R2 0.99918 | 48 pts, R2 0.99937 |
| pfet_01v8_w0.64_l0.15 | twin | 1.83e-09 | 4.58e-08 | 8.29e-12 | 121.8 | 120.8 | 129.5 | 3.80 | 49 pts, R2 0.99916 | 49 pts, R2 0.99926 |
| pfet_01v8_w0.79_l0.15 | twin | 1.62e-09 | 6.63e-08 | 8.73e-12 | 122.2 | 122.4 | 153.3 | 3.61 | 49 pts, R2 0.99913 | 49 pts, R2 0.99911 |
| pfet_01v8_w0.84_l0.15 | twin | 1.55e-09 | 7.22e-08 | 8.91e-12 | 122.7 | 122.8 | 159.3 | 3.56 | 49 pts, R2 0.99908 | 49 pts, R2 0.99907 |
| pfet_01v8_w0.87_l0.59 | twin | 2.79e-14 | 3.7e-14 | 2.84e-12 | 96.5 | 96.5 | 7.2 | 9.22 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 7.26e-15 | 9.13e-15 | 2.29e-12 | 95.4 | 95.4 | 6.1 | 9.56 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.05e-15 | 2.45e-15 | 2.62e-12 | 94.4 | 94.4 | 5.1 | 9.84 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 1.57e-15 | 1.9e-15 | 2.29e-12 | 96.3 | 96.3 | 5.6 | 9.79 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.05e-15 | 1.27e-15 | 2.25e-12 | 96.1 | 96.1 | 6.0 | 9.74 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.36e-09 | 9.2e-08 | 9.65e-12 | 123.1 | 123.9 | 175.9 | 3.41 | 50 pts, R2 0.99901 | no fit: R2 0.99893 under 0.999 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.82e-11 | 9.98e-11 | 1.4e-11 | 97.7 | 98.0 | 40.4 | 6.32 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.49e-11 | 1.57e-10 | 6.77e-12 | 97.9 | 98.3 | 44.0 | 6.13 | 40 pts, R2 0.99999 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.4e-11 | 1.8e-10 | 8e-12 | 98.0 | 98.4 | 60.4 | 6.05 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 8.58e-12 | 2.05e-10 | 7.38e-12 | 98.1 | 98.6 | 74.7 | 5.95 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 7.46e-12 | 2.13e-10 | 7.22e-12 | 98.1 | 98.7 | 78.7 | 5.92 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.34e-15 | 4.17e-15 | 3.17e-12 | 98.5 | 98.5 | 5.5 | 10.11 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.94e-16 | 8.82e-16 | 3.92e-12 | 96.9 | 96.9 | 6.0 | 10.50 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 3.99e-16 | 4.88e-16 | 2.65e-12 | 99.8 | 99.8 | 5.4 | 10.48 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.59e-16 | 2e-16 | 2.65e-12 | 95.5 | 95.5 | 6.1 | 10.70 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 6.94e-17 | 8.62e-17 | 2.24e-12 | 93.5 | 93.5 | 6.2 | 10.85 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 5.09e-12 | 2.39e-10 | 6.82e-12 | 98.2 | 98.8 | 90.1 | 5.83 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.73e-11 | 3.57e-10 | 3.03e-12 | 101.7 | 110.2 | 68.8 | 6.29 | 41 pts, R2 1.00000 | 45 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 46 | 1.00000 | 0.000156 | -0.225 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 43 | 1.00000 | 0.000124 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 44 | 1.00000 | 0.000121 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 42 | 1.00000 | 0.0001 | -0.205 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 43 | 1.00000 | 0.0004 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 43 | 1.00000 | 0.000385 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 43 | 1.00000 | 0.000479 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 43 | 1.00000 | 0.000479 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 45 | 1.00000 | 0.000691 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 45 | 1.00000 | 0.000691 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 44 | 1.00000 | 0.000676 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 44 | 1.00000 | 0.000676 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 43 | 1.00000 | 0.000691 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 43 | 1.00000 | 0.000691 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 47 | 1.00000 | 0.000154 | -0.230 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 45 | 1.00000 | 0.000126 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 40 | 0.99999 | 0.00448 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 40 | 1.00000 | 0.00308 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 40 | 0.99999 | 0.00551 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 40 | 0.99999 | 0.0038 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 40 | 0.99999 | 0.00465 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 40 | 1.00000 | 0.00263 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 40 | 0.99999 | 0.00427 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 40 | 1.00000 | 0.00196 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 40 | 0.99999 | 0.00419 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 40 | 1.00000 | 0.0018 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 40 | 1.00000 | 2.68e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 40 | 1.00000 | 2.93e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 39 | 1.00000 | 3.77e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 39 | 1.00000 | 1.51e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 40 | 1.00000 | 3.22e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 40 | 1.00000 | 1.13e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 39 | 1.00000 | 0.000103 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 39 | 1.00000 | 2.29e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 38 | 1.00000 | 0.000176 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 38 | 1.00000 | 6.5e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 40 | 0.99999 | 0.00406 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 40 | 1.00000 | 0.00144 | -0.195 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 48 | 0.99970 | 0.0248 | -0.415 to -0.180 | fits |
| pfet_01v8_w0.42_l0.15 | low | 49 | 0.99942 | 0.0335 | -0.285 to -0.045 | fits |
| pfet_01v8_w0.55_l0.15 | high | 48 | 0.99937 | 0.0352 | -0.475 to -0.240 | fits |
| pfet_01v8_w0.55_l0.15 | low | 48 | 0.99918 | 0.039 | -0.275 to -0.040 | fits |
| pfet_01v8_w0.64_l0.15 | high | 49 | 0.99926 | 0.038 | -0.525 to -0.285 | fits |
| pfet_01v8_w0.64_l0.15 | low | 49 | 0.99916 | 0.0399 | -0.280 to -0.040 | fits |
| pfet_01v8_w0.79_l0.15 | high | 49 | 0.99911 | 0.0407 | -0.565 to -0.325 | fits |
| pfet_01v8_w0.79_l0.15 | low | 49 | 0.99913 | 0.0404 | -0.275 to -0.035 | fits |
| pfet_01v8_w0.84_l0.15 | high | 49 | 0.99907 | 0.0412 | -0.575 to -0.335 | fits |
| pfet_01v8_w0.84_l0.15 | low | 49 | 0.99908 | 0.0411 | -0.270 to -0.030 | fits |
| pfet_01v8_w0.87_l0.59 | high | 39 | 1.00000 | 0.000137 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 39 | 1.00000 | 0.000137 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 39 | 1.00000 | 9.74e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 39 | 1.00000 | 9.78e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 38 | 1.00000 | 7.1e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 38 | 1.00000 | 7.35e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 39 | 1.00000 | 6.74e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 39 | 1.00000 | 6.96e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 39 | 1.00000 | 7.39e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 39 | 1.00000 | 7.72e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 50 | 0.99893 | 0.0447 | -0.600 to -0.355 | does not fit: R2 0.99893 under 0.999 |
| pfet_01v8_w1_l0.15 | low | 50 | 0.99901 | 0.0434 | -0.265 to -0.020 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 45 | 1.00000 | 0.000353 | -0.220 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 41 | 1.00000 | 0.00027 | -0.200 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
