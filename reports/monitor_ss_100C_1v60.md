# Device monitor at ss_100C_1v60

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.36e-14 | 2.26e-13 | 2.44e-12 | 89.8 | 92.9 | 50.4 | 9.02 | 36 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.3e-13 | 1.88e-12 | 2.26e-12 | 100.4 | 104.1 | 53.1 | 8.13 | 41 pts, R2 1.00000 | 42 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 2.5e-12 | 3.75e-12 | 2.22e-12 | 110.1 | 110.1 | 12.8 | 7.44 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 2.38e-12 | 3.81e-12 | 2.22e-12 | 109.4 | 109.4 | 14.9 | 7.23 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 2.5e-12 | 4.32e-12 | 2.22e-12 | 111.9 | 111.9 | 17.9 | 6.92 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 1.69e-12 | 2.64e-12 | 2.22e-12 | 109.7 | 109.7 | 14.5 | 6.96 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 1.09e-12 | 1.51e-12 | 2.22e-12 | 108.3 | 108.3 | 10.7 | 6.99 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.92e-13 | 4.33e-12 | 2.12e-12 | 104.4 | 108.3 | 58.2 | 7.79 | 42 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 8.18e-11 | 2.84e-10 | 3.65e-12 | 110.3 | 111.5 | 44.2 | 5.60 | 45 pts, R2 0.99992 | 45 pts, R2 0.99986 |
| pfet_01v8_w0.55_l0.15 | twin | 1.42e-10 | 1.01e-09 | 2.72e-12 | 113.4 | 118.4 | 71.2 | 5.08 | 46 pts, R2 0.99985 | 47 pts, R2 0.99946 |
| pfet_01v8_w0.64_l0.15 | twin | 1.49e-10 | 1.38e-09 | 2.38e-12 | 113.3 | 118.9 | 81.9 | 4.95 | 46 pts, R2 0.99984 | 48 pts, R2 0.99936 |
| pfet_01v8_w0.79_l0.15 | twin | 1.32e-10 | 1.62e-09 | 2.07e-12 | 111.5 | 118.0 | 91.8 | 4.89 | 45 pts, R2 0.99984 | 48 pts, R2 0.99925 |
| pfet_01v8_w0.84_l0.15 | twin | 1.26e-10 | 1.66e-09 | 2e-12 | 111.0 | 117.6 | 94.1 | 4.88 | 45 pts, R2 0.99984 | 47 pts, R2 0.99927 |
| pfet_01v8_w0.87_l0.59 | twin | 1.24e-14 | 1.63e-14 | 1.78e-12 | 96.4 | 96.4 | 8.4 | 9.21 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 3.79e-15 | 4.73e-15 | 1.75e-12 | 95.1 | 95.1 | 7.3 | 9.49 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 1.24e-15 | 1.48e-15 | 1.77e-12 | 95.0 | 95.0 | 6.3 | 9.69 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 9.02e-16 | 1.08e-15 | 1.72e-12 | 96.5 | 96.5 | 6.6 | 9.65 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 6.04e-16 | 7.22e-16 | 1.72e-12 | 96.0 | 96.0 | 7.1 | 9.61 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.08e-10 | 1.69e-09 | 1.81e-12 | 109.8 | 117.1 | 99.7 | 4.87 | 44 pts, R2 0.99986 | 47 pts, R2 0.99918 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 6.19e-14 | 1.62e-13 | 4.05e-12 | 97.1 | 97.1 | 28.0 | 8.65 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 1.5e-13 | 5.3e-13 | 3.03e-12 | 97.1 | 97.1 | 37.1 | 8.18 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.66e-13 | 6.22e-13 | 2.65e-12 | 97.0 | 97.0 | 38.9 | 8.11 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.44e-13 | 5.44e-13 | 2.31e-12 | 96.6 | 96.7 | 39.3 | 8.19 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.35e-13 | 5.16e-13 | 2.22e-12 | 96.6 | 96.6 | 39.5 | 8.21 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 7.38e-16 | 9.23e-16 | 2.01e-12 | 99.3 | 99.3 | 6.9 | 10.32 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 1.77e-16 | 2.22e-16 | 2.07e-12 | 96.7 | 96.7 | 7.1 | 10.67 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 1.19e-16 | 1.45e-16 | 1.96e-12 | 99.7 | 99.7 | 6.5 | 10.58 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 5.28e-17 | 6.5e-17 | 1.94e-12 | 96.2 | 96.2 | 7.1 | 10.76 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 2.35e-17 | 2.86e-17 | 1.88e-12 | 94.2 | 94.2 | 7.1 | 10.89 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.13e-13 | 4.41e-13 | 2.01e-12 | 96.4 | 96.4 | 40.3 | 8.29 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.44e-13 | 8.9e-13 | 2.67e-12 | 106.5 | 109.3 | 49.3 | 8.42 | 43 pts, R2 1.00000 | 44 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 38 | 1.00000 | 2.53e-05 | -0.185 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 36 | 1.00000 | 2.08e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 42 | 1.00000 | 5.91e-05 | -0.205 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 41 | 1.00000 | 4.82e-05 | -0.200 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 45 | 1.00000 | 0.000263 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 45 | 1.00000 | 0.000257 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 44 | 1.00000 | 0.00032 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 44 | 1.00000 | 0.00032 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 45 | 1.00000 | 0.000455 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 45 | 1.00000 | 0.000454 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 44 | 1.00000 | 0.000451 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 44 | 1.00000 | 0.00045 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 44 | 1.00000 | 0.000476 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 44 | 1.00000 | 0.000476 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 44 | 1.00000 | 8.57e-05 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 42 | 1.00000 | 6.28e-05 | -0.205 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 39 | 1.00000 | 0.000217 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 39 | 1.00000 | 0.000178 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 39 | 1.00000 | 0.00034 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 39 | 1.00000 | 0.000279 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 39 | 1.00000 | 0.000349 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 39 | 1.00000 | 0.000294 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 39 | 1.00000 | 0.000308 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 39 | 1.00000 | 0.000274 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 39 | 1.00000 | 0.000297 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 39 | 1.00000 | 0.000266 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 40 | 1.00000 | 9.28e-06 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 40 | 1.00000 | 1.15e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 39 | 1.00000 | 5.12e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 39 | 1.00000 | 2.19e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 40 | 1.00000 | 6.04e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 40 | 1.00000 | 3.48e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 39 | 1.00000 | 0.000144 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 39 | 1.00000 | 9.2e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 38 | 1.00000 | 0.000276 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 38 | 1.00000 | 0.000208 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 39 | 1.00000 | 0.000265 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 39 | 1.00000 | 0.000243 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 45 | 0.99986 | 0.0172 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 45 | 0.99992 | 0.0135 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 47 | 0.99946 | 0.0319 | -0.235 to -0.005 | fits |
| pfet_01v8_w0.55_l0.15 | low | 46 | 0.99985 | 0.0178 | -0.225 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 48 | 0.99936 | 0.0353 | -0.255 to -0.020 | fits |
| pfet_01v8_w0.64_l0.15 | low | 46 | 0.99984 | 0.0186 | -0.225 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 48 | 0.99925 | 0.0383 | -0.265 to -0.030 | fits |
| pfet_01v8_w0.79_l0.15 | low | 45 | 0.99984 | 0.0183 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 47 | 0.99927 | 0.037 | -0.265 to -0.035 | fits |
| pfet_01v8_w0.84_l0.15 | low | 45 | 0.99984 | 0.0181 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 39 | 1.00000 | 0.000101 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 39 | 1.00000 | 0.000101 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 39 | 1.00000 | 7.93e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 39 | 1.00000 | 7.96e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 38 | 1.00000 | 5.86e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 38 | 1.00000 | 5.94e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 39 | 1.00000 | 5.32e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 39 | 1.00000 | 5.4e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 39 | 1.00000 | 5.95e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 39 | 1.00000 | 6.08e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 47 | 0.99918 | 0.0391 | -0.265 to -0.035 | fits |
| pfet_01v8_w1_l0.15 | low | 44 | 0.99986 | 0.0171 | -0.215 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 44 | 1.00000 | 4.16e-05 | -0.215 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 43 | 1.00000 | 3.66e-05 | -0.210 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
