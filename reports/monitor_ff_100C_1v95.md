# Device monitor at ff_100C_1v95

Run: `utdrip monitor --budget, 2026-12-20 02:57 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. Currents are read at the source terminal, where no junction carries gmin current. The subthreshold window is the longest run of points whose local slope is within 10% of the best and whose current is at least 10 times the sweep's floor; a fit needs 12 points, R2 of 0.999 and no residual above 0.05 decade.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.61e-12 | 6.1e-11 | 2.44e-12 | 110.4 | 115.6 | 65.7 | 6.98 | 86 pts, R2 0.99991 | 106 pts, R2 0.99994 |
| nfet_01v8_w0.65_l0.15 | cell | 3.49e-12 | 5.93e-11 | 2.12e-12 | 113.7 | 118.8 | 68.1 | 6.99 | 90 pts, R2 0.99991 | 110 pts, R2 0.99994 |
| pfet_01v8_w0.42_l0.15 | twin | 1.94e-09 | 1.52e-08 | 6.23e-12 | 124.5 | 131.6 | 71.3 | 4.29 | 41 pts, R2 0.99983 | 27 pts, R2 0.99979 |
| pfet_01v8_w0.55_l0.15 | twin | 1.83e-09 | 2.8e-08 | 9.05e-12 | 121.5 | 139.1 | 104.7 | 4.01 | 39 pts, R2 0.99984 | 20 pts, R2 0.99978 |
| pfet_01v8_w0.64_l0.15 | twin | 1.83e-09 | 4.58e-08 | 8.29e-12 | 122.5 | 143.2 | 129.5 | 3.80 | 39 pts, R2 0.99985 | 19 pts, R2 0.99976 |
| pfet_01v8_w0.79_l0.15 | twin | 1.62e-09 | 6.63e-08 | 8.73e-12 | 122.5 | 149.4 | 153.3 | 3.61 | 38 pts, R2 0.99985 | 16 pts, R2 0.99979 |
| pfet_01v8_w1_l0.15 | twin | 1.36e-09 | 9.2e-08 | 9.65e-12 | 122.7 | 158.4 | 175.9 | 3.41 | 39 pts, R2 0.99983 | 15 pts, R2 0.99978 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.82e-11 | 9.98e-11 | 1.4e-11 | 105.4 | 108.4 | 40.4 | 6.32 | 42 pts, R2 0.99987 | 30 pts, R2 0.99981 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.49e-11 | 1.57e-10 | 6.77e-12 | 105.3 | 106.7 | 44.0 | 6.13 | 42 pts, R2 0.99988 | 34 pts, R2 0.99980 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.4e-11 | 1.8e-10 | 8e-12 | 105.2 | 106.2 | 60.4 | 6.05 | 44 pts, R2 0.99988 | 36 pts, R2 0.99982 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 8.58e-12 | 2.05e-10 | 7.38e-12 | 105.2 | 105.6 | 74.7 | 5.95 | 45 pts, R2 0.99987 | 37 pts, R2 0.99983 |
| pfet_01v8_hvt_w1_l0.15 | cell | 5.09e-12 | 2.39e-10 | 6.82e-12 | 105.1 | 105.2 | 90.1 | 5.83 | 47 pts, R2 0.99988 | 39 pts, R2 0.99984 |
| special_nfet_01v8_w0.36_l0.15 | cell | 1.73e-11 | 3.57e-10 | 3.03e-12 | 104.7 | 112.3 | 68.8 | 6.29 | 81 pts, R2 0.99991 | 104 pts, R2 0.99994 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 106 | 0.99994 | 0.0358 | -0.050 to 0.475 | fits |
| nfet_01v8_w0.42_l0.15 | low | 86 | 0.99991 | 0.0348 | 0.070 to 0.495 | fits |
| nfet_01v8_w0.65_l0.15 | high | 110 | 0.99994 | 0.0366 | -0.055 to 0.490 | fits |
| nfet_01v8_w0.65_l0.15 | low | 90 | 0.99991 | 0.0346 | 0.065 to 0.510 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 30 | 0.99981 | 0.0133 | 0.040 to 0.185 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 42 | 0.99987 | 0.0186 | 0.000 to 0.205 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 34 | 0.99980 | 0.0163 | -0.005 to 0.160 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 42 | 0.99988 | 0.0182 | -0.020 to 0.185 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 36 | 0.99982 | 0.0171 | -0.005 to 0.170 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 44 | 0.99988 | 0.019 | 0.000 to 0.215 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 37 | 0.99983 | 0.017 | -0.010 to 0.170 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 45 | 0.99987 | 0.02 | 0.020 to 0.240 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 39 | 0.99984 | 0.0178 | -0.020 to 0.170 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 47 | 0.99988 | 0.0205 | 0.035 to 0.265 | fits |
| pfet_01v8_w0.42_l0.15 | high | 27 | 0.99979 | 0.00992 | -0.255 to -0.125 | fits |
| pfet_01v8_w0.42_l0.15 | low | 41 | 0.99983 | 0.0167 | -0.260 to -0.060 | fits |
| pfet_01v8_w0.55_l0.15 | high | 20 | 0.99978 | 0.00636 | -0.285 to -0.190 | fits |
| pfet_01v8_w0.55_l0.15 | low | 39 | 0.99984 | 0.0161 | -0.265 to -0.075 | fits |
| pfet_01v8_w0.64_l0.15 | high | 19 | 0.99976 | 0.00595 | -0.325 to -0.235 | fits |
| pfet_01v8_w0.64_l0.15 | low | 39 | 0.99985 | 0.0155 | -0.270 to -0.080 | fits |
| pfet_01v8_w0.79_l0.15 | high | 16 | 0.99979 | 0.00424 | -0.345 to -0.270 | fits |
| pfet_01v8_w0.79_l0.15 | low | 38 | 0.99985 | 0.0148 | -0.265 to -0.080 | fits |
| pfet_01v8_w1_l0.15 | high | 15 | 0.99978 | 0.00367 | -0.350 to -0.280 | fits |
| pfet_01v8_w1_l0.15 | low | 39 | 0.99983 | 0.0162 | -0.260 to -0.070 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 104 | 0.99994 | 0.0367 | -0.130 to 0.385 | fits |
| special_nfet_01v8_w0.36_l0.15 | low | 81 | 0.99991 | 0.0346 | 0.000 to 0.400 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
