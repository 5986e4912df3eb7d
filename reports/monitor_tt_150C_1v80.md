# Device monitor at tt_150C_1v80, model extrapolation

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 6.59e-12 | 6.39e-11 | 9.35e-11 | 115.2 | 120.7 | 61.6 | 6.78 | 47 pts, R2 1.00000 | 49 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 8.96e-12 | 8.57e-11 | 8.68e-11 | 118.5 | 124.0 | 63.5 | 6.64 | 48 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 2.78e-11 | 4.2e-11 | 8.52e-11 | 123.2 | 123.3 | 12.9 | 6.53 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 2.48e-11 | 4.01e-11 | 8.52e-11 | 122.8 | 122.8 | 15.1 | 6.33 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 2.78e-11 | 4.63e-11 | 8.52e-11 | 127.3 | 127.3 | 16.8 | 5.99 | 51 pts, R2 1.00000 | 51 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 1.81e-11 | 2.82e-11 | 8.52e-11 | 124.4 | 124.4 | 14.4 | 6.04 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 1.1e-11 | 1.55e-11 | 8.52e-11 | 122.5 | 122.5 | 11.2 | 6.09 | 50 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.05e-11 | 9.84e-11 | 8.12e-11 | 120.3 | 125.8 | 64.1 | 6.59 | 49 pts, R2 1.00000 | 51 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 3.76e-09 | 1.64e-08 | 1.05e-10 | 132.6 | 130.2 | 56.7 | 4.10 | 53 pts, R2 0.99974 | 52 pts, R2 0.99987 |
| pfet_01v8_w0.55_l0.15 | twin | 4.54e-09 | 3.34e-08 | 9.04e-11 | 131.8 | 130.3 | 86.1 | 3.80 | 53 pts, R2 0.99968 | 52 pts, R2 0.99979 |
| pfet_01v8_w0.64_l0.15 | twin | 4.65e-09 | 4.43e-08 | 8.4e-11 | 131.5 | 130.1 | 100.9 | 3.68 | 53 pts, R2 0.99965 | 52 pts, R2 0.99975 |
| pfet_01v8_w0.79_l0.15 | twin | 4.44e-09 | 5.62e-08 | 7.66e-11 | 131.0 | 130.0 | 117.1 | 3.57 | 52 pts, R2 0.99963 | 52 pts, R2 0.99970 |
| pfet_01v8_w0.84_l0.15 | twin | 4.33e-09 | 5.89e-08 | 7.47e-11 | 131.0 | 130.0 | 121.0 | 3.55 | 53 pts, R2 0.99961 | 52 pts, R2 0.99968 |
| pfet_01v8_w0.87_l0.59 | twin | 5.95e-13 | 8.08e-13 | 7.18e-11 | 109.4 | 109.4 | 9.2 | 7.75 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 1.8e-13 | 2.33e-13 | 7.16e-11 | 108.1 | 108.1 | 8.1 | 8.03 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 5.28e-14 | 6.49e-14 | 7.17e-11 | 107.4 | 107.4 | 6.8 | 8.29 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 3.65e-14 | 4.51e-14 | 7.15e-11 | 109.4 | 109.4 | 7.2 | 8.27 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 2.55e-14 | 3.14e-14 | 7.15e-11 | 109.0 | 109.0 | 7.5 | 8.21 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 4e-09 | 6.5e-08 | 7e-11 | 130.6 | 130.2 | 130.6 | 3.50 | 53 pts, R2 0.99959 | 52 pts, R2 0.99963 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.25e-11 | 7.95e-11 | 1.18e-10 | 110.6 | 110.7 | 36.3 | 6.27 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 4.46e-11 | 1.94e-10 | 9.98e-11 | 110.9 | 111.1 | 42.5 | 5.87 | 45 pts, R2 0.99999 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 3.96e-11 | 2.03e-10 | 9.25e-11 | 110.8 | 111.0 | 47.2 | 5.86 | 45 pts, R2 1.00000 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 3.11e-11 | 1.87e-10 | 8.4e-11 | 110.7 | 110.9 | 51.7 | 5.91 | 45 pts, R2 1.00000 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 2.87e-11 | 1.79e-10 | 8.18e-11 | 110.7 | 110.8 | 52.7 | 5.93 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 6.25e-14 | 8.07e-14 | 7.96e-11 | 112.2 | 112.2 | 7.7 | 8.67 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 1.45e-14 | 1.9e-14 | 7.99e-11 | 109.8 | 109.8 | 8.1 | 9.01 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 8.34e-15 | 1.05e-14 | 7.94e-11 | 113.2 | 113.3 | 7.3 | 8.99 | 46 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 3.94e-15 | 5.02e-15 | 7.93e-11 | 108.9 | 108.9 | 7.8 | 9.14 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 1.81e-15 | 2.28e-15 | 7.91e-11 | 106.9 | 107.0 | 7.7 | 9.27 | 43 pts, R2 0.99999 | 43 pts, R2 0.99999 |
| pfet_01v8_hvt_w1_l0.15 | cell | 2.3e-11 | 1.56e-10 | 7.64e-11 | 110.6 | 110.7 | 55.1 | 5.99 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.03e-11 | 9.82e-11 | 9.93e-11 | 112.1 | 117.7 | 60.1 | 6.66 | 45 pts, R2 1.00000 | 48 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 49 | 1.00000 | 0.000218 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 47 | 1.00000 | 0.000184 | -0.230 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 50 | 1.00000 | 0.000253 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 48 | 1.00000 | 0.000216 | -0.235 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 50 | 1.00000 | 0.000807 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 50 | 1.00000 | 0.000788 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 50 | 1.00000 | 0.000978 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 50 | 1.00000 | 0.000979 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 51 | 1.00000 | 0.00146 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 51 | 1.00000 | 0.00146 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 50 | 1.00000 | 0.00139 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 50 | 1.00000 | 0.00139 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 50 | 1.00000 | 0.00141 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 50 | 1.00000 | 0.00142 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 51 | 1.00000 | 0.00027 | -0.250 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 49 | 1.00000 | 0.000231 | -0.240 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 45 | 1.00000 | 0.00291 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 45 | 1.00000 | 0.00229 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 45 | 0.99999 | 0.00425 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 45 | 0.99999 | 0.00335 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 45 | 0.99999 | 0.00394 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 45 | 1.00000 | 0.0031 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 45 | 0.99999 | 0.00342 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 45 | 1.00000 | 0.00268 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 45 | 1.00000 | 0.00327 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 45 | 1.00000 | 0.00256 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 45 | 1.00000 | 8.2e-05 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 45 | 1.00000 | 5.54e-05 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 44 | 1.00000 | 0.000589 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 44 | 1.00000 | 0.000471 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 46 | 1.00000 | 0.00116 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 46 | 1.00000 | 0.000932 | -0.225 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 44 | 1.00000 | 0.00237 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 44 | 1.00000 | 0.00195 | -0.215 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 43 | 0.99999 | 0.00506 | -0.210 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 43 | 0.99999 | 0.00418 | -0.210 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 45 | 1.00000 | 0.00288 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 45 | 1.00000 | 0.00226 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 52 | 0.99987 | 0.0163 | -0.445 to -0.190 | fits |
| pfet_01v8_w0.42_l0.15 | low | 53 | 0.99974 | 0.0231 | -0.350 to -0.090 | fits |
| pfet_01v8_w0.55_l0.15 | high | 52 | 0.99979 | 0.0208 | -0.510 to -0.255 | fits |
| pfet_01v8_w0.55_l0.15 | low | 53 | 0.99968 | 0.0254 | -0.365 to -0.105 | fits |
| pfet_01v8_w0.64_l0.15 | high | 52 | 0.99975 | 0.0224 | -0.540 to -0.285 | fits |
| pfet_01v8_w0.64_l0.15 | low | 53 | 0.99965 | 0.0268 | -0.365 to -0.105 | fits |
| pfet_01v8_w0.79_l0.15 | high | 52 | 0.99970 | 0.0246 | -0.565 to -0.310 | fits |
| pfet_01v8_w0.79_l0.15 | low | 52 | 0.99963 | 0.0268 | -0.360 to -0.105 | fits |
| pfet_01v8_w0.84_l0.15 | high | 52 | 0.99968 | 0.0253 | -0.570 to -0.315 | fits |
| pfet_01v8_w0.84_l0.15 | low | 53 | 0.99961 | 0.0285 | -0.360 to -0.100 | fits |
| pfet_01v8_w0.87_l0.59 | high | 44 | 1.00000 | 0.000449 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 44 | 1.00000 | 0.000448 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 44 | 1.00000 | 0.000339 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 44 | 1.00000 | 0.000343 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 43 | 1.00000 | 0.000204 | -0.210 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 43 | 1.00000 | 0.000219 | -0.210 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 44 | 1.00000 | 0.000152 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 44 | 1.00000 | 0.000172 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 44 | 1.00000 | 0.000147 | -0.215 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 44 | 1.00000 | 0.000177 | -0.215 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 52 | 0.99963 | 0.027 | -0.580 to -0.325 | fits |
| pfet_01v8_w1_l0.15 | low | 53 | 0.99959 | 0.0292 | -0.355 to -0.095 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 48 | 1.00000 | 0.000258 | -0.235 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 45 | 1.00000 | 0.000214 | -0.220 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
