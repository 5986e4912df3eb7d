# Device monitor at tt_025C_1v80

Run: `utdrip monitor --budget, 2026-12-20 02:57 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. Currents are read at the source terminal, where no junction carries gmin current. The subthreshold window is the longest run of points whose local slope is within 10% of the best and whose current is at least 10 times the sweep's floor; a fit needs 12 points, R2 of 0.999 and no residual above 0.05 decade.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 4.47e-15 | 7.19e-14 | 1.25e-15 | 82.1 | 85.8 | 47.3 | 9.79 | 107 pts, R2 0.99995 | no fit: residual 0.052 decade over 0.05 |
| nfet_01v8_w0.65_l0.15 | cell | 1.15e-14 | 1.74e-13 | 1.17e-15 | 85.7 | 89.4 | 49.3 | 9.42 | 114 pts, R2 0.99995 | no fit: residual 0.052 decade over 0.05 |
| pfet_01v8_w0.42_l0.15 | twin | 3.34e-12 | 2.73e-11 | 2.74e-12 | 91.0 | 108.5 | 57.3 | 6.82 | 65 pts, R2 0.99991 | 18 pts, R2 0.99975 |
| pfet_01v8_w0.55_l0.15 | twin | 3.79e-12 | 1.06e-10 | 2.22e-12 | 90.1 | 112.7 | 85.9 | 6.24 | 64 pts, R2 0.99990 | 16 pts, R2 0.99976 |
| pfet_01v8_w0.64_l0.15 | twin | 3.33e-12 | 1.67e-10 | 1.94e-12 | 89.5 | 114.0 | 100.4 | 6.05 | 63 pts, R2 0.99991 | 15 pts, R2 0.99976 |
| pfet_01v8_w0.79_l0.15 | twin | 2.49e-12 | 2.35e-10 | 1.63e-12 | 88.9 | 114.3 | 116.0 | 5.90 | 62 pts, R2 0.99991 | 15 pts, R2 0.99976 |
| pfet_01v8_w1_l0.15 | twin | 1.7e-12 | 2.79e-10 | 1.35e-12 | 88.4 | 114.6 | 128.8 | 5.82 | 63 pts, R2 0.99991 | 15 pts, R2 0.99975 |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 1.23e-15 | 5.62e-15 | 5.35e-12 | 79.4 | 85.2 | 33.2 | 10.37 | 68 pts, R2 0.99992 | 25 pts, R2 0.99980 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 1.73e-15 | 1.01e-14 | 2.57e-12 | 79.4 | 83.9 | 39.1 | 10.11 | 69 pts, R2 0.99993 | 28 pts, R2 0.99981 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 1.3e-15 | 9.26e-15 | 2.23e-12 | 79.3 | 83.3 | 43.5 | 10.16 | 69 pts, R2 0.99993 | 31 pts, R2 0.99981 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 7.98e-16 | 6.91e-15 | 1.84e-12 | 79.3 | 82.7 | 47.6 | 10.29 | 71 pts, R2 0.99993 | 33 pts, R2 0.99981 |
| pfet_01v8_hvt_w1_l0.15 | cell | 4.56e-16 | 4.57e-15 | 1.5e-12 | 79.2 | 82.0 | 50.6 | 10.47 | 72 pts, R2 0.99993 | 35 pts, R2 0.99983 |
| special_nfet_01v8_w0.36_l0.15 | cell | 7.07e-15 | 1.13e-13 | 1.36e-15 | 80.0 | 83.7 | 46.1 | 9.66 | 104 pts, R2 0.99995 | no fit: residual 0.051 decade over 0.05 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 125 | 0.99996 | 0.0519 | -0.065 to 0.555 | does not fit: residual 0.052 decade over 0.05 |
| nfet_01v8_w0.42_l0.15 | low | 107 | 0.99995 | 0.0497 | 0.025 to 0.555 | fits |
| nfet_01v8_w0.65_l0.15 | high | 133 | 0.99996 | 0.0523 | -0.110 to 0.550 | does not fit: residual 0.052 decade over 0.05 |
| nfet_01v8_w0.65_l0.15 | low | 114 | 0.99995 | 0.0493 | -0.015 to 0.550 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | high | 25 | 0.99980 | 0.014 | 0.290 to 0.410 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 68 | 0.99992 | 0.0363 | 0.065 to 0.400 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | high | 28 | 0.99981 | 0.0163 | 0.255 to 0.390 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 69 | 0.99993 | 0.0353 | 0.045 to 0.385 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 31 | 0.99981 | 0.0189 | 0.250 to 0.400 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 69 | 0.99993 | 0.0349 | 0.055 to 0.395 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | high | 33 | 0.99981 | 0.0204 | 0.255 to 0.415 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 71 | 0.99993 | 0.0361 | 0.065 to 0.415 | fits |
| pfet_01v8_hvt_w1_l0.15 | high | 35 | 0.99983 | 0.0208 | 0.260 to 0.430 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 72 | 0.99993 | 0.036 | 0.080 to 0.435 | fits |
| pfet_01v8_w0.42_l0.15 | high | 18 | 0.99975 | 0.00776 | 0.035 to 0.120 | fits |
| pfet_01v8_w0.42_l0.15 | low | 65 | 0.99991 | 0.0308 | -0.235 to 0.085 | fits |
| pfet_01v8_w0.55_l0.15 | high | 16 | 0.99976 | 0.00628 | -0.025 to 0.050 | fits |
| pfet_01v8_w0.55_l0.15 | low | 64 | 0.99990 | 0.0316 | -0.245 to 0.070 | fits |
| pfet_01v8_w0.64_l0.15 | high | 15 | 0.99976 | 0.00564 | -0.045 to 0.025 | fits |
| pfet_01v8_w0.64_l0.15 | low | 63 | 0.99991 | 0.0306 | -0.240 to 0.070 | fits |
| pfet_01v8_w0.79_l0.15 | high | 15 | 0.99976 | 0.00563 | -0.070 to 0.000 | fits |
| pfet_01v8_w0.79_l0.15 | low | 62 | 0.99991 | 0.0292 | -0.230 to 0.075 | fits |
| pfet_01v8_w1_l0.15 | high | 15 | 0.99975 | 0.00576 | -0.085 to -0.015 | fits |
| pfet_01v8_w1_l0.15 | low | 63 | 0.99991 | 0.0309 | -0.220 to 0.090 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 122 | 0.99996 | 0.0512 | -0.080 to 0.525 | does not fit: residual 0.051 decade over 0.05 |
| special_nfet_01v8_w0.36_l0.15 | low | 104 | 0.99995 | 0.0496 | 0.010 to 0.525 | fits |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
