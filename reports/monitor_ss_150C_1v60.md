# Device monitor at ss_150C_1v60, model extrapolation

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.65e-13 | 3.03e-12 | 9.34e-11 | 101.9 | 105.4 | 55.4 | 7.87 | 41 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.57e-12 | 1.81e-11 | 8.67e-11 | 113.8 | 118.1 | 58.1 | 7.12 | 46 pts, R2 1.00000 | 48 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 1.81e-11 | 2.74e-11 | 8.52e-11 | 125.0 | 125.0 | 14.8 | 6.53 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 1.67e-11 | 2.69e-11 | 8.52e-11 | 124.2 | 124.2 | 17.1 | 6.34 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 1.75e-11 | 3.01e-11 | 8.52e-11 | 127.2 | 127.2 | 20.2 | 6.02 | 51 pts, R2 1.00000 | 51 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 1.16e-11 | 1.82e-11 | 8.52e-11 | 124.6 | 124.6 | 16.5 | 6.06 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 7.23e-12 | 1.02e-11 | 8.52e-11 | 123.0 | 123.0 | 12.6 | 6.10 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.89e-12 | 3.67e-11 | 8.11e-11 | 118.4 | 122.8 | 63.2 | 6.84 | 48 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 9.55e-10 | 3e-09 | 1.03e-10 | 129.4 | 127.0 | 45.5 | 4.61 | 52 pts, R2 0.99967 | 51 pts, R2 0.99983 |
| pfet_01v8_w0.55_l0.15 | twin | 1.56e-09 | 8.24e-09 | 8.85e-11 | 131.7 | 129.7 | 72.3 | 4.20 | 53 pts, R2 0.99966 | 52 pts, R2 0.99979 |
| pfet_01v8_w0.64_l0.15 | twin | 1.66e-09 | 1.07e-08 | 8.2e-11 | 131.4 | 129.8 | 83.0 | 4.09 | 53 pts, R2 0.99965 | 52 pts, R2 0.99976 |
| pfet_01v8_w0.79_l0.15 | twin | 1.59e-09 | 1.24e-08 | 7.46e-11 | 129.9 | 128.5 | 92.8 | 4.04 | 53 pts, R2 0.99960 | 52 pts, R2 0.99971 |
| pfet_01v8_w0.84_l0.15 | twin | 1.54e-09 | 1.27e-08 | 7.27e-11 | 129.5 | 128.1 | 95.1 | 4.03 | 52 pts, R2 0.99961 | 51 pts, R2 0.99972 |
| pfet_01v8_w0.87_l0.59 | twin | 4.16e-13 | 5.61e-13 | 7.14e-11 | 109.3 | 109.3 | 10.2 | 7.71 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.35e-13 | 1.75e-13 | 7.14e-11 | 107.9 | 107.9 | 9.0 | 7.95 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 4.22e-14 | 5.19e-14 | 7.14e-11 | 107.8 | 107.8 | 7.7 | 8.18 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 2.81e-14 | 3.46e-14 | 7.14e-11 | 109.5 | 109.5 | 8.0 | 8.18 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.96e-14 | 2.4e-14 | 7.14e-11 | 109.0 | 109.0 | 8.4 | 8.11 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.4e-09 | 1.3e-08 | 6.79e-11 | 128.5 | 127.4 | 100.7 | 4.01 | 51 pts, R2 0.99959 | 51 pts, R2 0.99967 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.72e-12 | 4.32e-12 | 1.14e-10 | 110.2 | 110.2 | 29.9 | 7.25 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 4.85e-12 | 1.62e-11 | 9.8e-11 | 110.3 | 110.3 | 39.4 | 6.72 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 5.64e-12 | 1.99e-11 | 9.08e-11 | 110.2 | 110.2 | 41.2 | 6.64 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 4.97e-12 | 1.77e-11 | 8.25e-11 | 109.8 | 109.8 | 41.5 | 6.71 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 4.71e-12 | 1.69e-11 | 8.04e-11 | 109.7 | 109.7 | 41.7 | 6.74 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.14e-14 | 4.05e-14 | 7.91e-11 | 112.6 | 112.6 | 8.7 | 8.72 | 46 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 7.89e-15 | 1.02e-14 | 7.92e-11 | 109.8 | 109.8 | 8.9 | 9.04 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 4.84e-15 | 6.07e-15 | 7.91e-11 | 113.3 | 113.3 | 8.2 | 8.99 | 46 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 2.39e-15 | 3.02e-15 | 7.91e-11 | 109.4 | 109.5 | 8.5 | 9.13 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 1.11e-15 | 1.38e-15 | 7.9e-11 | 107.6 | 107.8 | 8.4 | 9.25 | 44 pts, R2 0.99998 | 44 pts, R2 0.99997 |
| pfet_01v8_hvt_w1_l0.15 | cell | 4.01e-12 | 1.48e-11 | 7.51e-11 | 109.5 | 109.5 | 42.5 | 6.80 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.61e-12 | 8.88e-12 | 1.02e-10 | 120.8 | 124.0 | 54.1 | 7.39 | 49 pts, R2 1.00000 | 50 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 43 | 1.00000 | 7.46e-05 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 41 | 1.00000 | 5.84e-05 | -0.200 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 48 | 1.00000 | 0.000165 | -0.235 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 46 | 1.00000 | 0.000135 | -0.225 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 50 | 1.00000 | 0.000665 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 50 | 1.00000 | 0.000653 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 50 | 1.00000 | 0.000823 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 50 | 1.00000 | 0.000824 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 51 | 1.00000 | 0.00121 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 51 | 1.00000 | 0.00121 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 50 | 1.00000 | 0.00117 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 50 | 1.00000 | 0.00117 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 50 | 1.00000 | 0.0012 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 50 | 1.00000 | 0.0012 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 50 | 1.00000 | 0.000229 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 48 | 1.00000 | 0.000175 | -0.235 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 45 | 1.00000 | 0.000788 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 45 | 1.00000 | 0.000662 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 45 | 1.00000 | 0.00132 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 45 | 1.00000 | 0.00111 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 45 | 1.00000 | 0.00139 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 45 | 1.00000 | 0.0012 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 44 | 1.00000 | 0.00121 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 44 | 1.00000 | 0.00109 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 44 | 1.00000 | 0.00117 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 44 | 1.00000 | 0.00107 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 46 | 1.00000 | 0.000267 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 46 | 1.00000 | 0.000218 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 44 | 1.00000 | 0.00109 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 44 | 1.00000 | 0.000916 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 46 | 1.00000 | 0.00199 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 46 | 1.00000 | 0.00164 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 44 | 1.00000 | 0.0038 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 44 | 1.00000 | 0.00317 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 44 | 0.99997 | 0.00911 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 44 | 0.99998 | 0.00756 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 44 | 1.00000 | 0.00106 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 44 | 1.00000 | 0.000983 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 51 | 0.99983 | 0.0188 | -0.320 to -0.070 | fits |
| pfet_01v8_w0.42_l0.15 | low | 52 | 0.99967 | 0.0257 | -0.255 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 52 | 0.99979 | 0.0208 | -0.400 to -0.145 | fits |
| pfet_01v8_w0.55_l0.15 | low | 53 | 0.99966 | 0.0265 | -0.290 to -0.030 | fits |
| pfet_01v8_w0.64_l0.15 | high | 52 | 0.99976 | 0.0221 | -0.420 to -0.165 | fits |
| pfet_01v8_w0.64_l0.15 | low | 53 | 0.99965 | 0.0269 | -0.295 to -0.035 | fits |
| pfet_01v8_w0.79_l0.15 | high | 52 | 0.99971 | 0.0245 | -0.430 to -0.175 | fits |
| pfet_01v8_w0.79_l0.15 | low | 53 | 0.99960 | 0.0289 | -0.290 to -0.030 | fits |
| pfet_01v8_w0.84_l0.15 | high | 51 | 0.99972 | 0.0239 | -0.430 to -0.180 | fits |
| pfet_01v8_w0.84_l0.15 | low | 52 | 0.99961 | 0.0282 | -0.285 to -0.030 | fits |
| pfet_01v8_w0.87_l0.59 | high | 44 | 1.00000 | 0.000392 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 44 | 1.00000 | 0.000392 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 44 | 1.00000 | 0.000304 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 44 | 1.00000 | 0.000309 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 44 | 1.00000 | 0.000169 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 44 | 1.00000 | 0.000187 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 44 | 1.00000 | 0.000109 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 44 | 1.00000 | 0.000127 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 44 | 1.00000 | 0.000205 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 44 | 1.00000 | 0.000122 | -0.215 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 51 | 0.99967 | 0.0256 | -0.430 to -0.180 | fits |
| pfet_01v8_w1_l0.15 | low | 51 | 0.99959 | 0.0282 | -0.275 to -0.025 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 50 | 1.00000 | 0.00012 | -0.245 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 49 | 1.00000 | 0.000106 | -0.240 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
