# Device monitor at ff_100C_1v95

Run: `utdrip monitor, 2026-12-21 13:28 UTC`

Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, swept in one session that loads the whole combined library. The gate runs from -1 V to VDD in 5 mV steps, mirrored for the p-channel devices, so a window given as a Vgs span is that of the n-channel gate. Currents are read at the source terminal, where no junction carries gmin current, and SS is fitted on that channel current. The subthreshold window holds the 2 decades of channel current that end at the lower of Ioff at the sweep's drain bias and 1 nA/um times W. A fit needs 12 points, R2 of 0.999, no residual above 0.05 decade and a window that does not meet the start of the sweep.

| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) | SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) | fit 0.05 V | fit VDD |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | cell | 3.61e-12 | 6.1e-11 | 2.44e-12 | 107.2 | 113.3 | 65.7 | 6.98 | 43 pts, R2 1.00000 | 46 pts, R2 1.00000 |
| nfet_01v8_w0.65_l0.15 | cell | 3.49e-12 | 5.93e-11 | 2.12e-12 | 110.5 | 116.5 | 68.1 | 6.99 | 45 pts, R2 1.00000 | 47 pts, R2 1.00000 |
| pfet_01v8_w0.42_l0.18 | twin | 4.55e-10 | 2.93e-09 | 1.28e-11 | 115.5 | 116.5 | 58.3 | 4.90 | 47 pts, R2 0.99957 | 46 pts, R2 0.99949 |
| pfet_01v8_w1_l0.18 | twin | 1.87e-10 | 2.82e-09 | 2.76e-12 | 109.3 | 115.0 | 82.5 | 4.89 | 44 pts, R2 0.99975 | 47 pts, R2 0.99916 |
| pfet_01v8_hvt_w0.42_l0.18 | cell | 4.39e-12 | 1.54e-11 | 1.22e-11 | 97.4 | 97.4 | 30.1 | 7.10 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |
| pfet_01v8_hvt_w1_l0.18 | cell | 1.15e-12 | 4.48e-12 | 3.32e-12 | 95.9 | 95.9 | 32.8 | 7.61 | 39 pts, R2 1.00000 | 39 pts, R2 1.00000 |

## Fits

| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |
| --- | --- | ---: | ---: | ---: | --- | --- |
| nfet_01v8_w0.42_l0.15 | high | 46 | 1.00000 | 0.000156 | -0.225 to 0.000 | fits |
| nfet_01v8_w0.42_l0.15 | low | 43 | 1.00000 | 0.000124 | -0.210 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | high | 47 | 1.00000 | 0.000154 | -0.230 to 0.000 | fits |
| nfet_01v8_w0.65_l0.15 | low | 45 | 1.00000 | 0.000126 | -0.220 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | high | 39 | 1.00000 | 0.00184 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w0.42_l0.18 | low | 39 | 1.00000 | 0.00151 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | high | 39 | 1.00000 | 0.000875 | -0.190 to 0.000 | fits |
| pfet_01v8_hvt_w1_l0.18 | low | 39 | 1.00000 | 0.000839 | -0.190 to 0.000 | fits |
| pfet_01v8_w0.42_l0.18 | high | 46 | 0.99949 | 0.0307 | -0.295 to -0.070 | fits |
| pfet_01v8_w0.42_l0.18 | low | 47 | 0.99957 | 0.0297 | -0.230 to 0.000 | fits |
| pfet_01v8_w1_l0.18 | high | 47 | 0.99916 | 0.0404 | -0.295 to -0.065 | fits |
| pfet_01v8_w1_l0.18 | low | 44 | 0.99975 | 0.0224 | -0.215 to 0.000 | fits |

## Left out

- none
