# Device monitor at ss_n40C_1v60

Run: `utdrip monitor --budget, 2026-12-20 02:57 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. Currents are read at the source terminal, where no junction carries gmin current. The subthreshold window is the longest run of points whose local slope is within 10% of the best and whose current is at least 10 times the sweep's floor; a fit needs 12 points, R2 of 0.999 and no residual above 0.05 decade.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 4.35e-19 | 3.85e-18 (gmin upper bound) | 56.5 | 58.5 | 37.2 | 14.82 | no fit: residual 0.058 decade over 0.05 | no fit: residual 0.058 decade over 0.05 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 8.43e-17 | 2.55e-18 (gmin upper bound) | 65.6 | 68.1 | 44.6 | 12.58 | no fit: residual 0.062 decade over 0.05 | no fit: residual 0.059 decade over 0.05 |
| pfet_01v8_w0.42_l0.15 | twin | 1.36e-16 | 7.74e-16 | 1.26e-12 | 67.8 | 87.3 | 46.8 | 11.05 | 78 pts, R2 0.99995 | no fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.55_l0.15 | twin | 2.78e-16 | 7.51e-15 | 6.52e-13 | 68.8 | 91.2 | 72.5 | 10.07 | 81 pts, R2 0.99994 | no fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.64_l0.15 | twin | 2.46e-16 | 1.25e-14 | 4.57e-13 | 68.6 | 91.0 | 82.6 | 9.86 | 81 pts, R2 0.99995 | no fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.79_l0.15 | twin | 1.41e-16 | 1.37e-14 | 3.26e-13 | 67.6 | 88.8 | 91.9 | 9.84 | 80 pts, R2 0.99995 | no fit: 11 points in the window, 12 needed |
| pfet_01v8_w1_l0.15 | twin | 7.14e-17 | 1.2e-14 | 2.14e-13 | 66.7 | 86.0 | 99.3 | 9.91 | 80 pts, R2 0.99995 | no fit: 11 points in the window, 12 needed |
| pfet_01v8_hvt_w0.42_l0.15 | cell | 2.73e-21 | 9.57e-21 | 1.41e-12 | 61.3 | 64.9 | 28.3 | 15.80 | no fit: residual 0.051 decade over 0.05 | 24 pts, R2 0.99980 |
| pfet_01v8_hvt_w0.55_l0.15 | cell | 2.88e-21 | 1.49e-20 | 7.47e-13 | 61.2 | 64.2 | 38.9 | 15.58 | 87 pts, R2 0.99996 | 26 pts, R2 0.99982 |
| pfet_01v8_hvt_w0.64_l0.15 | cell | 2.49e-21 | 1.36e-20 | 5.31e-13 | 61.2 | 63.8 | 41.1 | 15.62 | no fit: residual 0.053 decade over 0.05 | 28 pts, R2 0.99982 |
| pfet_01v8_hvt_w0.79_l0.15 | cell | 1.99e-21 | 1.07e-20 | 3.84e-13 | 61.0 | 63.2 | 42.1 | 15.75 | no fit: residual 0.054 decade over 0.05 | 30 pts, R2 0.99983 |
| pfet_01v8_hvt_w1_l0.15 | cell | 1.36e-21 | 7.5e-21 | 2.56e-13 | 60.8 | 62.8 | 43.4 | 15.92 | no fit: residual 0.051 decade over 0.05 | 32 pts, R2 0.99983 |
| special_nfet_01v8_w0.36_l0.15 | cell | 6.99e-19 | 7.57e-18 | 4.49e-18 (gmin upper bound) | 66.9 | 68.8 | 36.1 | 13.58 | no fit: residual 0.062 decade over 0.05 | no fit: residual 0.058 decade over 0.05 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 101 | 0.99997 | 0.0581 | 0.115 to 0.615 | does not fit: residual 0.058 decade over 0.05 |
| nfet_01v8_w0.42_l0.15 | low | 102 | 0.99997 | 0.058 | 0.105 to 0.610 | does not fit: residual 0.058 decade over 0.05 |
| nfet_01v8_w0.65_l0.15 | high | 127 | 0.99997 | 0.0591 | -0.035 to 0.595 | does not fit: residual 0.059 decade over 0.05 |
| nfet_01v8_w0.65_l0.15 | low | 130 | 0.99998 | 0.0615 | -0.040 to 0.605 | does not fit: residual 0.062 decade over 0.05 |
| pfet_01v8_hvt_w0.42_l0.15 | high | 24 | 0.99980 | 0.0181 | 0.480 to 0.595 | fits |
| pfet_01v8_hvt_w0.42_l0.15 | low | 86 | 0.99996 | 0.0509 | 0.165 to 0.590 | does not fit: residual 0.051 decade over 0.05 |
| pfet_01v8_hvt_w0.55_l0.15 | high | 26 | 0.99982 | 0.019 | 0.460 to 0.585 | fits |
| pfet_01v8_hvt_w0.55_l0.15 | low | 87 | 0.99996 | 0.0498 | 0.155 to 0.585 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | high | 28 | 0.99982 | 0.0215 | 0.455 to 0.590 | fits |
| pfet_01v8_hvt_w0.64_l0.15 | low | 88 | 0.99995 | 0.0525 | 0.155 to 0.590 | does not fit: residual 0.053 decade over 0.05 |
| pfet_01v8_hvt_w0.79_l0.15 | high | 30 | 0.99983 | 0.0226 | 0.450 to 0.595 | fits |
| pfet_01v8_hvt_w0.79_l0.15 | low | 89 | 0.99995 | 0.0541 | 0.155 to 0.595 | does not fit: residual 0.054 decade over 0.05 |
| pfet_01v8_hvt_w1_l0.15 | high | 32 | 0.99983 | 0.0248 | 0.450 to 0.605 | fits |
| pfet_01v8_hvt_w1_l0.15 | low | 89 | 0.99996 | 0.0512 | 0.160 to 0.600 | does not fit: residual 0.051 decade over 0.05 |
| pfet_01v8_w0.42_l0.15 | high | 11 | 0.99978 | 0.00481 | 0.270 to 0.320 | does not fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.42_l0.15 | low | 78 | 0.99995 | 0.0432 | -0.130 to 0.255 | fits |
| pfet_01v8_w0.55_l0.15 | high | 11 | 0.99976 | 0.00468 | 0.205 to 0.255 | does not fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.55_l0.15 | low | 81 | 0.99994 | 0.0444 | -0.165 to 0.235 | fits |
| pfet_01v8_w0.64_l0.15 | high | 11 | 0.99976 | 0.00477 | 0.185 to 0.235 | does not fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.64_l0.15 | low | 81 | 0.99995 | 0.0436 | -0.165 to 0.235 | fits |
| pfet_01v8_w0.79_l0.15 | high | 11 | 0.99976 | 0.00484 | 0.170 to 0.220 | does not fit: 11 points in the window, 12 needed |
| pfet_01v8_w0.79_l0.15 | low | 80 | 0.99995 | 0.044 | -0.150 to 0.245 | fits |
| pfet_01v8_w1_l0.15 | high | 11 | 0.99977 | 0.00492 | 0.160 to 0.210 | does not fit: 11 points in the window, 12 needed |
| pfet_01v8_w1_l0.15 | low | 80 | 0.99995 | 0.0451 | -0.135 to 0.260 | fits |
| special_nfet_01v8_w0.36_l0.15 | high | 125 | 0.99997 | 0.0578 | 0.050 to 0.670 | does not fit: residual 0.058 decade over 0.05 |
| special_nfet_01v8_w0.36_l0.15 | low | 130 | 0.99997 | 0.0621 | 0.025 to 0.670 | does not fit: residual 0.062 decade over 0.05 |

## Left out

- nfet_01v8_w0.36_l0.15: sky130_fd_pr__nfet_01v8 has no size bin at W 0.36 um
