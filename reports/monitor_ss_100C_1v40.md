# Device monitor at ss_100C_1v40

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.36e-14 | 1.9e-13 | 2.44e-12 | 89.8 | 92.5 | 53.7 | 8.94 | 36 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 2.3e-13 | 1.58e-12 | 2.26e-12 | 100.4 | 103.6 | 56.1 | 8.05 | 41 pts, R2 1.00000 | 42 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 2.5e-12 | 3.67e-12 | 2.22e-12 | 110.1 | 110.1 | 13.8 | 7.29 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 2.38e-12 | 3.69e-12 | 2.22e-12 | 109.4 | 109.4 | 16.0 | 7.09 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 2.5e-12 | 4.14e-12 | 2.22e-12 | 111.9 | 111.9 | 19.0 | 6.78 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 1.69e-12 | 2.56e-12 | 2.22e-12 | 109.7 | 109.7 | 15.4 | 6.82 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 1.09e-12 | 1.48e-12 | 2.22e-12 | 108.3 | 108.3 | 11.5 | 6.84 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.92e-13 | 3.59e-12 | 2.12e-12 | 104.4 | 107.8 | 61.2 | 7.72 | 42 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 8.18e-11 | 2.53e-10 | 2.59e-12 | 110.3 | 111.3 | 46.1 | 5.48 | 45 pts, R2 0.99992 | 45 pts, R2 0.99987 |
| pfet_01v8_w0.55_l0.15 | twin | 1.42e-10 | 8.18e-10 | 2.17e-12 | 113.4 | 117.7 | 72.8 | 5.00 | 46 pts, R2 0.99985 | 48 pts, R2 0.99950 |
| pfet_01v8_w0.64_l0.15 | twin | 1.49e-10 | 1.09e-09 | 1.99e-12 | 113.3 | 119.1 | 83.5 | 4.88 | 46 pts, R2 0.99984 | 48 pts, R2 0.99934 |
| pfet_01v8_w0.79_l0.15 | twin | 1.32e-10 | 1.24e-09 | 1.79e-12 | 111.5 | 117.9 | 93.3 | 4.84 | 45 pts, R2 0.99984 | 48 pts, R2 0.99926 |
| pfet_01v8_w0.84_l0.15 | twin | 1.26e-10 | 1.26e-09 | 1.75e-12 | 111.0 | 117.7 | 95.7 | 4.83 | 45 pts, R2 0.99984 | 48 pts, R2 0.99923 |
| pfet_01v8_w0.87_l0.59 | twin | 1.24e-14 | 1.61e-14 | 1.69e-12 | 96.4 | 96.4 | 9.3 | 8.97 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 3.79e-15 | 4.71e-15 | 1.69e-12 | 95.1 | 95.1 | 8.3 | 9.24 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 1.24e-15 | 1.47e-15 | 1.69e-12 | 95.0 | 95.0 | 7.1 | 9.44 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 9.02e-16 | 1.08e-15 | 1.68e-12 | 96.5 | 96.5 | 7.4 | 9.40 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 6.04e-16 | 7.18e-16 | 1.68e-12 | 96.0 | 96.0 | 7.9 | 9.35 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.08e-10 | 1.26e-09 | 1.62e-12 | 109.8 | 117.4 | 101.2 | 4.83 | 44 pts, R2 0.99986 | 47 pts, R2 0.99916 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 6.19e-14 | 1.49e-13 | 2.86e-12 | 97.1 | 97.1 | 29.4 | 8.47 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 1.5e-13 | 4.73e-13 | 2.4e-12 | 97.1 | 97.1 | 38.9 | 8.02 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.66e-13 | 5.55e-13 | 2.2e-12 | 97.0 | 97.0 | 40.9 | 7.96 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.44e-13 | 4.86e-13 | 1.99e-12 | 96.6 | 96.6 | 41.4 | 8.03 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 1.35e-13 | 4.62e-13 | 1.93e-12 | 96.6 | 96.6 | 41.7 | 8.06 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 7.38e-16 | 9.19e-16 | 1.88e-12 | 99.3 | 99.3 | 7.7 | 10.05 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 1.77e-16 | 2.2e-16 | 1.89e-12 | 96.7 | 96.7 | 7.9 | 10.39 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 1.19e-16 | 1.44e-16 | 1.87e-12 | 99.7 | 99.7 | 7.2 | 10.29 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 5.28e-17 | 6.45e-17 | 1.86e-12 | 96.2 | 96.2 | 7.8 | 10.47 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 2.35e-17 | 2.84e-17 | 1.85e-12 | 94.2 | 94.2 | 7.9 | 10.60 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.13e-13 | 3.95e-13 | 1.8e-12 | 96.4 | 96.4 | 42.6 | 8.13 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.44e-13 | 7.71e-13 | 2.67e-12 | 106.5 | 109.0 | 52.3 | 8.30 | 43 pts, R2 1.00000 | 44 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 38 | 1.00000 | 2.5e-05 | -0.185 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 36 | 1.00000 | 2.08e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 42 | 1.00000 | 5.79e-05 | -0.205 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 41 | 1.00000 | 4.82e-05 | -0.200 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 45 | 1.00000 | 0.000262 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 45 | 1.00000 | 0.000257 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 44 | 1.00000 | 0.00032 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 44 | 1.00000 | 0.00032 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 45 | 1.00000 | 0.000454 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 45 | 1.00000 | 0.000454 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 44 | 1.00000 | 0.00045 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 44 | 1.00000 | 0.00045 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 44 | 1.00000 | 0.000476 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 44 | 1.00000 | 0.000476 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 44 | 1.00000 | 8.3e-05 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 42 | 1.00000 | 6.28e-05 | -0.205 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 39 | 1.00000 | 0.000212 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 39 | 1.00000 | 0.000178 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 39 | 1.00000 | 0.000331 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 39 | 1.00000 | 0.000279 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 39 | 1.00000 | 0.000341 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 39 | 1.00000 | 0.000294 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 39 | 1.00000 | 0.000304 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 39 | 1.00000 | 0.000274 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 39 | 1.00000 | 0.000293 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 39 | 1.00000 | 0.000266 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 40 | 1.00000 | 1.07e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 40 | 1.00000 | 1.15e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 39 | 1.00000 | 3.14e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 39 | 1.00000 | 2.19e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 40 | 1.00000 | 4.58e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 40 | 1.00000 | 3.48e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 39 | 1.00000 | 0.000115 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 39 | 1.00000 | 9.2e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 38 | 1.00000 | 0.000249 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 38 | 1.00000 | 0.000208 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 39 | 1.00000 | 0.000262 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 39 | 1.00000 | 0.000243 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 45 | 0.99987 | 0.0167 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | low | 45 | 0.99992 | 0.0135 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | high | 48 | 0.99950 | 0.0318 | -0.235 to 0.000 | fits |
| pfet_01v8_w0.55_l0.15 | low | 46 | 0.99985 | 0.0178 | -0.225 to 0.000 | fits |
| pfet_01v8_w0.64_l0.15 | high | 48 | 0.99934 | 0.0356 | -0.240 to -0.005 | fits |
| pfet_01v8_w0.64_l0.15 | low | 46 | 0.99984 | 0.0186 | -0.225 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | high | 48 | 0.99926 | 0.0381 | -0.250 to -0.015 | fits |
| pfet_01v8_w0.79_l0.15 | low | 45 | 0.99984 | 0.0183 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.84_l0.15 | high | 48 | 0.99923 | 0.0389 | -0.250 to -0.015 | fits |
| pfet_01v8_w0.84_l0.15 | low | 45 | 0.99984 | 0.0181 | -0.220 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | high | 39 | 1.00000 | 0.000101 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 39 | 1.00000 | 0.000101 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 39 | 1.00000 | 7.95e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 39 | 1.00000 | 7.96e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 38 | 1.00000 | 5.89e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 38 | 1.00000 | 5.94e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 39 | 1.00000 | 5.35e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 39 | 1.00000 | 5.4e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 39 | 1.00000 | 6e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 39 | 1.00000 | 6.08e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 47 | 0.99916 | 0.0395 | -0.245 to -0.015 | fits |
| pfet_01v8_w1_l0.15 | low | 44 | 0.99986 | 0.0171 | -0.215 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 44 | 1.00000 | 4.11e-05 | -0.215 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 43 | 1.00000 | 3.66e-05 | -0.210 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
