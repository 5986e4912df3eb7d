# Device monitor at tt_025C_1v80

Run: `utdrip monitor, 2026-12-21 13:28 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 4.47e-15 | 7.19e-14 | 1.25e-15 | 81.1 | 85.0 | 47.3 | 9.79 | 33 pts, R2 1.00000 | 34 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 1.15e-14 | 1.74e-13 | 1.17e-15 | 84.7 | 88.6 | 49.3 | 9.42 | 34 pts, R2 1.00000 | 36 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.18 | twin | 4.8e-13 | 3.63e-12 | 6.76e-12 | 83.6 | 84.5 | 49.5 | 7.61 | 34 pts, R2 0.99999 | 34 pts, R2 0.99997 |
| pfet_01v8_w1_l0.18 | twin | 1.61e-13 | 2.9e-12 | 1.44e-13 | 81.9 | 83.0 | 65.5 | 7.70 | 33 pts, R2 1.00000 | 34 pts, R2 0.99997 |
| pfet_01v8_hvt_w0.42_l0.18 | cell | 6.16e-16 | 1.85e-15 | 4.28e-12 | 77.5 | 77.5 | 24.9 | 10.83 | 32 pts, R2 1.00000 | 32 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.18 | cell | 2.01e-16 | 8.31e-16 | 3.3e-13 | 76.1 | 76.1 | 33.9 | 11.16 | 31 pts, R2 1.00000 | 31 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 34 | 1.00000 | 1.13e-05 | -0.165 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 33 | 1.00000 | 9.01e-06 | -0.160 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 36 | 1.00000 | 1.63e-05 | -0.175 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 34 | 1.00000 | 1.27e-05 | -0.165 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | high | 32 | 1.00000 | 5.07e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | low | 32 | 1.00000 | 4.21e-05 | -0.155 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | high | 31 | 1.00000 | 2.85e-05 | -0.150 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | low | 31 | 1.00000 | 2.8e-05 | -0.150 to 0.000 | fits |
| pfet_01v8_w0.42_l0.18 | high | 34 | 0.99997 | 0.00802 | -0.165 to 0.000 | fits |
| pfet_01v8_w0.42_l0.18 | low | 34 | 0.99999 | 0.00381 | -0.165 to 0.000 | fits |
| pfet_01v8_w1_l0.18 | high | 34 | 0.99997 | 0.00782 | -0.165 to 0.000 | fits |
| pfet_01v8_w1_l0.18 | low | 33 | 1.00000 | 0.00223 | -0.160 to 0.000 | fits |

## Left out

- none
