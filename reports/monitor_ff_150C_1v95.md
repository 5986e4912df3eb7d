# Device monitor at ff_150C_1v95, model extrapolation

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.02e-11 | 4.28e-10 | 9.34e-11 | 121.6 | 128.6 | 72.7 | 6.11 | 49 pts, R2 1.00000 | 52 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.47e-11 | 2.54e-10 | 8.67e-11 | 118.3 | 124.2 | 75.7 | 6.32 | 48 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 4.37e-11 | 6.58e-11 | 8.53e-11 | 121.8 | 121.8 | 11.6 | 6.46 | 49 pts, R2 1.00000 | 49 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 3.76e-11 | 6.08e-11 | 8.53e-11 | 121.6 | 121.6 | 13.7 | 6.24 | 49 pts, R2 1.00000 | 49 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 4.39e-11 | 6.96e-11 | 8.53e-11 | 127.4 | 127.4 | 14.0 | 5.89 | 51 pts, R2 1.00000 | 51 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 2.82e-11 | 4.34e-11 | 8.52e-11 | 124.3 | 124.3 | 12.8 | 5.96 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 1.69e-11 | 2.39e-11 | 8.52e-11 | 122.1 | 122.1 | 10.3 | 6.03 | 49 pts, R2 1.00000 | 49 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 2.61e-11 | 3.75e-10 | 8.11e-11 | 125.3 | 132.2 | 75.3 | 6.16 | 51 pts, R2 1.00000 | 53 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.25e-08 | 7.64e-08 | 1.06e-10 | 133.7 | 131.4 | 72.3 | 3.60 | 54 pts, R2 0.99976 | 53 pts, R2 0.99988 |
| pfet_01v8_w0.55_l0.15 | twin | 1.25e-08 | 1.36e-07 | 9.71e-11 | 130.8 | 129.4 | 105.7 | 3.33 | 53 pts, R2 0.99967 | 52 pts, R2 0.99977 |
| pfet_01v8_w0.64_l0.15 | twin | 1.28e-08 | 2.17e-07 | 9.19e-11 | 132.4 | 131.5 | 130.5 | 3.13 | 54 pts, R2 0.99965 | 53 pts, R2 0.99972 |
| pfet_01v8_w0.79_l0.15 | twin | 1.2e-08 | 3.2e-07 | 8.81e-11 | 132.9 | 132.9 | 154.5 | 2.94 | 53 pts, R2 0.99964 | 54 pts, R2 0.99963 |
| pfet_01v8_w0.84_l0.15 | twin | 1.17e-08 | 3.51e-07 | 8.75e-11 | 133.1 | 133.2 | 160.5 | 2.89 | 54 pts, R2 0.99961 | 54 pts, R2 0.99960 |
| pfet_01v8_w0.87_l0.59 | twin | 8.57e-13 | 1.17e-12 | 7.25e-11 | 109.5 | 109.5 | 8.6 | 7.72 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 2.41e-13 | 3.13e-13 | 7.19e-11 | 108.3 | 108.3 | 7.5 | 8.03 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 6.66e-14 | 8.21e-14 | 7.23e-11 | 107.1 | 107.1 | 6.3 | 8.32 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 4.75e-14 | 5.9e-14 | 7.19e-11 | 109.2 | 109.2 | 6.7 | 8.30 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 3.32e-14 | 4.11e-14 | 7.19e-11 | 109.0 | 109.0 | 7.0 | 8.23 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.08e-08 | 4.45e-07 | 8.69e-11 | 133.5 | 133.8 | 177.1 | 2.75 | 54 pts, R2 0.99959 | 53 pts, R2 0.99958 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 3.07e-10 | 1.49e-09 | 1.24e-10 | 112.2 | 112.4 | 42.4 | 5.15 | 45 pts, R2 0.99997 | 45 pts, R2 0.99996 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 4.45e-10 | 2.43e-09 | 1.02e-10 | 112.8 | 112.4 | 46.1 | 4.93 | 46 pts, R2 0.99995 | 45 pts, R2 0.99996 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.9e-10 | 3.01e-09 | 9.62e-11 | 112.5 | 112.4 | 63.0 | 4.81 | 46 pts, R2 0.99997 | 45 pts, R2 0.99998 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 2.05e-10 | 3.68e-09 | 8.77e-11 | 112.4 | 112.4 | 77.6 | 4.68 | 46 pts, R2 0.99998 | 45 pts, R2 0.99998 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.84e-10 | 3.88e-09 | 8.55e-11 | 112.4 | 112.5 | 81.8 | 4.64 | 46 pts, R2 0.99998 | 45 pts, R2 0.99998 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 1.25e-13 | 1.62e-13 | 8.03e-11 | 111.8 | 111.8 | 7.0 | 8.53 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 2.68e-14 | 3.52e-14 | 8.1e-11 | 109.9 | 109.9 | 7.5 | 8.89 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 1.44e-14 | 1.82e-14 | 7.98e-11 | 113.2 | 113.2 | 6.8 | 8.91 | 46 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 6.57e-15 | 8.43e-15 | 7.98e-11 | 108.4 | 108.5 | 7.3 | 9.08 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 2.99e-15 | 3.79e-15 | 7.94e-11 | 106.3 | 106.4 | 7.3 | 9.21 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.39e-10 | 4.53e-09 | 8e-11 | 112.4 | 112.5 | 93.4 | 4.52 | 45 pts, R2 0.99999 | 45 pts, R2 0.99998 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.22e-10 | 2.04e-09 | 9.89e-11 | 115.5 | 125.0 | 76.3 | 5.50 | 47 pts, R2 1.00000 | 50 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 52 | 1.00000 | 0.000386 | -0.255 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 49 | 1.00000 | 0.00032 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 50 | 1.00000 | 0.000303 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 48 | 1.00000 | 0.000261 | -0.235 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 49 | 1.00000 | 0.000966 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 49 | 1.00000 | 0.000939 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 49 | 1.00000 | 0.00114 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 49 | 1.00000 | 0.00115 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 51 | 1.00000 | 0.00176 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 51 | 1.00000 | 0.00176 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 50 | 1.00000 | 0.00165 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 50 | 1.00000 | 0.00166 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 49 | 1.00000 | 0.00163 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 49 | 1.00000 | 0.00164 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 53 | 1.00000 | 0.000366 | -0.260 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 51 | 1.00000 | 0.000311 | -0.250 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 45 | 0.99996 | 0.00877 | -0.245 to -0.025 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 45 | 0.99997 | 0.00812 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 45 | 0.99996 | 0.00893 | -0.270 to -0.050 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 46 | 0.99995 | 0.0107 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 45 | 0.99998 | 0.00725 | -0.280 to -0.060 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 46 | 0.99997 | 0.00814 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 45 | 0.99998 | 0.00635 | -0.290 to -0.070 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 46 | 0.99998 | 0.00661 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 45 | 0.99998 | 0.00632 | -0.290 to -0.070 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 46 | 0.99998 | 0.00622 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 45 | 1.00000 | 0.000104 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 45 | 1.00000 | 0.000111 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 44 | 1.00000 | 0.000306 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 44 | 1.00000 | 0.000222 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 46 | 1.00000 | 0.000657 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 46 | 1.00000 | 0.000512 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 44 | 1.00000 | 0.00145 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 44 | 1.00000 | 0.00117 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 43 | 1.00000 | 0.00315 | -0.210 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 43 | 1.00000 | 0.00257 | -0.210 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 45 | 0.99998 | 0.00572 | -0.300 to -0.080 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 45 | 0.99999 | 0.00511 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 53 | 0.99988 | 0.0159 | -0.580 to -0.320 | fits |
| pfet_01v8_w0.42_l0.15 | low | 54 | 0.99976 | 0.0225 | -0.445 to -0.180 | fits |
| pfet_01v8_w0.55_l0.15 | high | 52 | 0.99977 | 0.0219 | -0.640 to -0.385 | fits |
| pfet_01v8_w0.55_l0.15 | low | 53 | 0.99967 | 0.0263 | -0.440 to -0.180 | fits |
| pfet_01v8_w0.64_l0.15 | high | 53 | 0.99972 | 0.0241 | -0.695 to -0.435 | fits |
| pfet_01v8_w0.64_l0.15 | low | 54 | 0.99965 | 0.0272 | -0.450 to -0.185 | fits |
| pfet_01v8_w0.79_l0.15 | high | 54 | 0.99963 | 0.0279 | -0.740 to -0.475 | fits |
| pfet_01v8_w0.79_l0.15 | low | 53 | 0.99964 | 0.0269 | -0.445 to -0.185 | fits |
| pfet_01v8_w0.84_l0.15 | high | 54 | 0.99960 | 0.0286 | -0.750 to -0.485 | fits |
| pfet_01v8_w0.84_l0.15 | low | 54 | 0.99961 | 0.0285 | -0.445 to -0.180 | fits |
| pfet_01v8_w0.87_l0.59 | high | 44 | 1.00000 | 0.000517 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 44 | 1.00000 | 0.000515 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 44 | 1.00000 | 0.000378 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 44 | 1.00000 | 0.000381 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 43 | 1.00000 | 0.000241 | -0.210 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 43 | 1.00000 | 0.000254 | -0.210 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 44 | 1.00000 | 0.000198 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 44 | 1.00000 | 0.000215 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 44 | 1.00000 | 0.000205 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 44 | 1.00000 | 0.000229 | -0.215 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 53 | 0.99958 | 0.0285 | -0.775 to -0.515 | fits |
| pfet_01v8_w1_l0.15 | low | 54 | 0.99959 | 0.0291 | -0.440 to -0.175 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 50 | 1.00000 | 0.000545 | -0.285 to -0.040 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 47 | 1.00000 | 0.000652 | -0.230 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
