# Device monitor at ss_n40C_1v44

Run: `utdrip monitor, 2026-12-21 13:28 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 2.21e-20 | 3.59e-19 | 3.47e-18 (gmin upper bound) | 56.1 | 57.9 | 39.2 | 14.77 | 23 pts, R2 1.00000 | 24 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 4.22e-18 | 6.79e-17 | 2.26e-18 (gmin upper bound) | 65.2 | 67.4 | 46.4 | 12.55 | 27 pts, R2 1.00000 | 27 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.18 | twin | 9.11e-18 | 5.18e-17 | 5.98e-13 | 61.2 | 61.3 | 39.4 | 11.95 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_w1_l0.18 | twin | 6.95e-18 | 7.12e-17 | 1.46e-18 (gmin upper bound) | 63.1 | 63.1 | 54.2 | 11.81 | 26 pts, R2 1.00000 | 26 pts, R2 1.00000 |
| pfet_01v8_hvt_w0.42_l0.18 | cell | 4.71e-21 | 1.07e-20 | 2.57e-13 | 60.6 | 60.6 | 22.1 | 15.54 | 25 pts, R2 1.00000 | 25 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.18 | cell | 1.35e-21 | 7e-21 | 7.05e-15 | 59.2 | 59.2 | 51.1 | 15.71 | 24 pts, R2 1.00000 | 24 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 24 | 1.00000 | 8.28e-07 | -0.115 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 23 | 1.00000 | 7.55e-07 | -0.110 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 27 | 1.00000 | 1.51e-06 | -0.130 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 27 | 1.00000 | 1.29e-06 | -0.130 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | high | 25 | 1.00000 | 3.75e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | low | 25 | 1.00000 | 3.38e-07 | -0.120 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | high | 24 | 1.00000 | 2.27e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | low | 24 | 1.00000 | 3.91e-07 | -0.115 to 0.000 | fits |
| pfet_01v8_w0.42_l0.18 | high | 25 | 1.00000 | 0.000211 | -0.120 to 0.000 | fits |
| pfet_01v8_w0.42_l0.18 | low | 25 | 1.00000 | 0.000104 | -0.120 to 0.000 | fits |
| pfet_01v8_w1_l0.18 | high | 26 | 1.00000 | 0.000187 | -0.125 to 0.000 | fits |
| pfet_01v8_w1_l0.18 | low | 26 | 1.00000 | 7.27e-05 | -0.125 to 0.000 | fits |

## Left out

- none
