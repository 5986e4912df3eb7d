# Device monitor at tt_150C_1v80, model extrapolation

Run: `utdrip monitor, 2026-12-20 21:33 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 6.59e-12 | 6.39e-11 | 9.35e-11 | 115.2 | 120.7 | 61.6 | 6.78 | 47 pts, R2 1.00000 | 49 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 8.96e-12 | 8.57e-11 | 8.68e-11 | 118.5 | 124.0 | 63.5 | 6.64 | 48 pts, R2 1.00000 | 50 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.05e-11 | 9.84e-11 | 8.12e-11 | 120.3 | 125.8 | 64.1 | 6.59 | 49 pts, R2 1.00000 | 51 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 3.76e-09 | 1.64e-08 | 1.05e-10 | 132.6 | 130.2 | 56.7 | 4.10 | 53 pts, R2 0.99974 | 52 pts, R2 0.99987 |
| pfet_01v8_w0.55_l0.15 | twin | 4.54e-09 | 3.34e-08 | 9.04e-11 | 131.8 | 130.3 | 86.1 | 3.80 | 53 pts, R2 0.99968 | 52 pts, R2 0.99979 |
| pfet_01v8_w0.64_l0.15 | twin | 4.65e-09 | 4.43e-08 | 8.4e-11 | 131.5 | 130.1 | 100.9 | 3.68 | 53 pts, R2 0.99965 | 52 pts, R2 0.99975 |
| pfet_01v8_w0.79_l0.15 | twin | 4.44e-09 | 5.62e-08 | 7.66e-11 | 131.0 | 130.0 | 117.1 | 3.57 | 52 pts, R2 0.99963 | 52 pts, R2 0.99970 |
| pfet_01v8_w0.84_l0.15 | twin | 4.33e-09 | 5.89e-08 | 7.47e-11 | 131.0 | 130.0 | 121.0 | 3.55 | 53 pts, R2 0.99961 | 52 pts, R2 0.99968 |
| pfet_01v8_w1_l0.15 | twin | 4e-09 | 6.5e-08 | 7e-11 | 130.6 | 130.2 | 130.6 | 3.50 | 53 pts, R2 0.99959 | 52 pts, R2 0.99963 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.25e-11 | 7.95e-11 | 1.18e-10 | 110.6 | 110.7 | 36.3 | 6.27 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 4.46e-11 | 1.94e-10 | 9.98e-11 | 110.9 | 111.1 | 42.5 | 5.87 | 45 pts, R2 0.99999 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 3.96e-11 | 2.03e-10 | 9.25e-11 | 110.8 | 111.0 | 47.2 | 5.86 | 45 pts, R2 1.00000 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 3.11e-11 | 1.87e-10 | 8.4e-11 | 110.7 | 110.9 | 51.7 | 5.91 | 45 pts, R2 1.00000 | 45 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 2.87e-11 | 1.79e-10 | 8.18e-11 | 110.7 | 110.8 | 52.7 | 5.93 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 2.3e-11 | 1.56e-10 | 7.64e-11 | 110.6 | 110.7 | 55.1 | 5.99 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.03e-11 | 9.82e-11 | 9.93e-11 | 112.1 | 117.7 | 60.1 | 6.66 | 45 pts, R2 1.00000 | 48 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 49 | 1.00000 | 0.000218 | -0.240 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 47 | 1.00000 | 0.000184 | -0.230 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 50 | 1.00000 | 0.000253 | -0.245 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 48 | 1.00000 | 0.000216 | -0.235 to 0.000 | fits |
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
| pfet_01v8_w1_l0.15 | high | 52 | 0.99963 | 0.027 | -0.580 to -0.325 | fits |
| pfet_01v8_w1_l0.15 | low | 53 | 0.99959 | 0.0292 | -0.355 to -0.095 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 48 | 1.00000 | 0.000258 | -0.235 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 45 | 1.00000 | 0.000214 | -0.220 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
