# Device monitor at ff_100C_1v65

Run: `utdrip monitor, 2026-12-21 12:54 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.61e-12 | 4.79e-11 | 2.44e-12 | 107.2 | 112.4 | 71.4 | 6.95 | 43 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.52_l0.15 | cell | 1.67e-12 | 2.68e-11 | 2.26e-12 | 104.3 | 108.6 | 74.8 | 7.18 | 42 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l0.59 | cell | 6.75e-12 | 9.78e-12 | 2.23e-12 | 107.3 | 107.3 | 11.1 | 7.17 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.05 | cell | 5.98e-12 | 9.27e-12 | 2.23e-12 | 107.1 | 107.1 | 13.2 | 6.95 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.55_l1.97 | cell | 6.98e-12 | 1.06e-11 | 2.23e-12 | 112.0 | 112.0 | 13.2 | 6.64 | 45 pts, R2 1.00000 | 45 pts, R2 1.00000 |
| nfet_01v8_w0.55_l2.89 | cell | 4.6e-12 | 6.78e-12 | 2.23e-12 | 109.4 | 109.4 | 12.1 | 6.69 | 44 pts, R2 1.00000 | 44 pts, R2 1.00000 |
| nfet_01v8_w0.55_l4.73 | cell | 2.83e-12 | 3.85e-12 | 2.22e-12 | 107.4 | 107.4 | 9.6 | 6.72 | 43 pts, R2 1.00000 | 43 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 3.49e-12 | 4.67e-11 | 2.12e-12 | 110.5 | 115.5 | 74.1 | 6.95 | 45 pts, R2 1.00000 | 47 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.15 | twin | 1.94e-09 | 1.18e-08 | 2.94e-12 | 121.9 | 119.1 | 73.6 | 4.24 | 49 pts, R2 0.99942 | 48 pts, R2 0.99967 |
| pfet_01v8_w0.55_l0.15 | twin | 1.83e-09 | 1.98e-08 | 3.1e-12 | 120.5 | 118.6 | 106.4 | 4.00 | 48 pts, R2 0.99918 | 48 pts, R2 0.99936 |
| pfet_01v8_w0.64_l0.15 | twin | 1.83e-09 | 3.01e-08 | 2.93e-12 | 121.8 | 120.5 | 131.2 | 3.82 | 49 pts, R2 0.99916 | 49 pts, R2 0.99928 |
| pfet_01v8_w0.79_l0.15 | twin | 1.62e-09 | 4.03e-08 | 2.94e-12 | 122.2 | 122.3 | 155.0 | 3.67 | 49 pts, R2 0.99913 | 49 pts, R2 0.99912 |
| pfet_01v8_w0.84_l0.15 | twin | 1.55e-09 | 4.3e-08 | 2.96e-12 | 122.7 | 122.4 | 161.0 | 3.63 | 49 pts, R2 0.99908 | 49 pts, R2 0.99911 |
| pfet_01v8_w0.87_l0.59 | twin | 2.79e-14 | 3.66e-14 | 1.83e-12 | 96.5 | 96.5 | 8.2 | 8.99 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.05 | twin | 7.26e-15 | 9.09e-15 | 1.76e-12 | 95.4 | 95.4 | 7.1 | 9.32 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l1.97 | twin | 2.05e-15 | 2.44e-15 | 1.8e-12 | 94.4 | 94.4 | 6.0 | 9.60 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_w0.87_l2.89 | twin | 1.57e-15 | 1.89e-15 | 1.75e-12 | 96.3 | 96.3 | 6.4 | 9.53 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w0.87_l4.73 | twin | 1.05e-15 | 1.26e-15 | 1.75e-12 | 96.1 | 96.1 | 6.8 | 9.48 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_w1_l0.15 | twin | 1.36e-09 | 5.17e-08 | 3.06e-12 | 123.1 | 123.4 | 177.6 | 3.52 | 50 pts, R2 0.99901 | no fit: R2 0.99898 under 0.999 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.82e-11 | 8.18e-11 | 4.18e-12 | 97.7 | 98.0 | 42.5 | 6.24 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.49e-11 | 1.26e-10 | 2.89e-12 | 97.9 | 98.2 | 46.3 | 6.05 | 40 pts, R2 0.99999 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.4e-11 | 1.34e-10 | 2.91e-12 | 98.0 | 98.3 | 63.6 | 6.02 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 8.58e-12 | 1.42e-10 | 2.67e-12 | 98.1 | 98.5 | 78.5 | 5.96 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.84_l0.15 | cell | 7.46e-12 | 1.44e-10 | 2.6e-12 | 98.1 | 98.6 | 82.7 | 5.94 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| pfet_01v8_hvt_w0.87_l0.59 | cell | 3.34e-15 | 4.15e-15 | 2.03e-12 | 98.5 | 98.5 | 6.4 | 9.86 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.05 | cell | 6.94e-16 | 8.74e-16 | 2.13e-12 | 96.9 | 96.9 | 6.9 | 10.25 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l1.97 | cell | 3.99e-16 | 4.85e-16 | 1.96e-12 | 99.8 | 99.8 | 6.2 | 10.22 | 40 pts, R2 1.00000 | 40 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l2.89 | cell | 1.59e-16 | 1.97e-16 | 1.96e-12 | 95.5 | 95.5 | 6.9 | 10.43 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.87_l4.73 | cell | 6.94e-17 | 8.52e-17 | 1.88e-12 | 93.5 | 93.5 | 7.0 | 10.58 | 38 pts, R2 1.00000 | 38 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.15 | cell | 5.09e-12 | 1.52e-10 | 2.44e-12 | 98.2 | 98.7 | 94.6 | 5.88 | 40 pts, R2 1.00000 | 40 pts, R2 0.99999 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.73e-11 | 2.75e-10 | 2.59e-12 | 101.7 | 108.9 | 74.3 | 6.28 | 41 pts, R2 1.00000 | 44 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 45 | 1.00000 | 0.000149 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 43 | 1.00000 | 0.000124 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | high | 44 | 1.00000 | 0.000119 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.52_l0.15 | low | 42 | 1.00000 | 0.0001 | -0.205 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | high | 43 | 1.00000 | 0.000397 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l0.59 | low | 43 | 1.00000 | 0.000385 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | high | 43 | 1.00000 | 0.000478 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.05 | low | 43 | 1.00000 | 0.000479 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | high | 45 | 1.00000 | 0.000691 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l1.97 | low | 45 | 1.00000 | 0.000691 | -0.220 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | high | 44 | 1.00000 | 0.000676 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l2.89 | low | 44 | 1.00000 | 0.000676 | -0.215 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | high | 43 | 1.00000 | 0.00069 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.55_l4.73 | low | 43 | 1.00000 | 0.000691 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 47 | 1.00000 | 0.00015 | -0.230 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 45 | 1.00000 | 0.000126 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 40 | 0.99999 | 0.00423 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 40 | 1.00000 | 0.00308 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 40 | 0.99999 | 0.0052 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 40 | 0.99999 | 0.0038 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 40 | 0.99999 | 0.00426 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 40 | 1.00000 | 0.00263 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 40 | 0.99999 | 0.00378 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 40 | 1.00000 | 0.00196 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | high | 40 | 0.99999 | 0.00368 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.84_l0.15 | low | 40 | 1.00000 | 0.0018 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | high | 40 | 1.00000 | 2.88e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l0.59 | low | 40 | 1.00000 | 2.93e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | high | 39 | 1.00000 | 1.16e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.05 | low | 39 | 1.00000 | 1.51e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | high | 40 | 1.00000 | 8.57e-06 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l1.97 | low | 40 | 1.00000 | 1.13e-05 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | high | 39 | 1.00000 | 4.18e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l2.89 | low | 39 | 1.00000 | 2.29e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | high | 38 | 1.00000 | 8.99e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w0.87_l4.73 | low | 38 | 1.00000 | 6.5e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 40 | 0.99999 | 0.00346 | -0.195 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 40 | 1.00000 | 0.00144 | -0.195 to 0.000 | fits |
| pfet_01v8_w0.42_l0.15 | high | 48 | 0.99967 | 0.0258 | -0.395 to -0.160 | fits |
| pfet_01v8_w0.42_l0.15 | low | 49 | 0.99942 | 0.0335 | -0.285 to -0.045 | fits |
| pfet_01v8_w0.55_l0.15 | high | 48 | 0.99936 | 0.0355 | -0.445 to -0.210 | fits |
| pfet_01v8_w0.55_l0.15 | low | 48 | 0.99918 | 0.039 | -0.275 to -0.040 | fits |
| pfet_01v8_w0.64_l0.15 | high | 49 | 0.99928 | 0.0376 | -0.490 to -0.250 | fits |
| pfet_01v8_w0.64_l0.15 | low | 49 | 0.99916 | 0.0399 | -0.280 to -0.040 | fits |
| pfet_01v8_w0.79_l0.15 | high | 49 | 0.99912 | 0.0405 | -0.520 to -0.280 | fits |
| pfet_01v8_w0.79_l0.15 | low | 49 | 0.99913 | 0.0404 | -0.275 to -0.035 | fits |
| pfet_01v8_w0.84_l0.15 | high | 49 | 0.99911 | 0.0406 | -0.530 to -0.290 | fits |
| pfet_01v8_w0.84_l0.15 | low | 49 | 0.99908 | 0.0411 | -0.270 to -0.030 | fits |
| pfet_01v8_w0.87_l0.59 | high | 39 | 1.00000 | 0.000137 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l0.59 | low | 39 | 1.00000 | 0.000137 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | high | 39 | 1.00000 | 9.77e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.05 | low | 39 | 1.00000 | 9.78e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | high | 38 | 1.00000 | 7.29e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l1.97 | low | 38 | 1.00000 | 7.35e-05 | -0.185 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | high | 39 | 1.00000 | 6.9e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l2.89 | low | 39 | 1.00000 | 6.96e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | high | 39 | 1.00000 | 7.63e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.87_l4.73 | low | 39 | 1.00000 | 7.72e-05 | -0.190 to 0.000 | fits |
| pfet_01v8_w1_l0.15 | high | 50 | 0.99898 | 0.0439 | -0.550 to -0.305 | does not fit: R2 0.99898 under 0.999 |
| pfet_01v8_w1_l0.15 | low | 50 | 0.99901 | 0.0434 | -0.265 to -0.020 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 44 | 1.00000 | 0.000336 | -0.215 to 0.000 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 41 | 1.00000 | 0.00027 | -0.200 to 0.000 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
