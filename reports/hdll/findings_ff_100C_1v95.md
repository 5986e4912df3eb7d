# Leakage findings at ff_100C_1v95

Run: `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:31 UTC`

We grade the state leakage measured in ngspice (build/hdll/states/ff_100C_1v95.csv) against the shipped Liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 117.1 |  |  |  | 4436 | -97.4 | 1 | X2 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 93.36 |  |  |  | 1748 | -94.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 100.8 |  |  |  | 2171 | -95.4 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 92.15 |  |  |  | 1286 | -92.8 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 127.4 |  |  |  | 4214 | -97.0 | 1 | X17 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 105.4 |  |  |  | 1457 | -92.8 | 1 | X17 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_4 | A=1 SLEEP=0 | 625.0 | 625.0 |  |  |  | 16090 | -96.1 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 59.73 |  |  |  | 6862 | -99.1 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 4.48e-12 A/um, SS 95.9 mV/dec, DIBL 32.8 mV/V |  |
| isobufsrc_1 | A=0 SLEEP=0 | 66.96 | 66.96 |  |  |  | 3084 | -97.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| isobufsrc_1 | A=0 SLEEP=1 | 60.83 | 60.83 |  |  |  | 1316 | -95.4 | 1 | X3 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| isobufsrc_1 | A=1 SLEEP=0 | 174.8 | 174.8 |  |  |  | 3439 | -94.9 | 1 | X0 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_1 | A=1 SLEEP=1 | 34.71 | 34.71 |  |  |  | 2621 | -98.7 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.54e-11 A/um, SS 97.4 mV/dec, DIBL 30.1 mV/V |  |
| isobufsrc_2 | A=0 SLEEP=0 | 76.67 | 76.67 |  |  |  | 3357 | -97.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| isobufsrc_2 | A=0 SLEEP=1 | 66.48 | 66.48 |  |  |  | 1218 | -94.5 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| isobufsrc_2 | A=1 SLEEP=0 | 327.7 | 327.7 |  |  |  | 7023 | -95.3 | 1 | X0 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_2 | A=1 SLEEP=1 | 47.43 | 47.43 |  |  |  | 4112 | -98.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.54e-11 A/um, SS 97.4 mV/dec, DIBL 30.1 mV/V |  |
| isobufsrc_8 | A=0 SLEEP=0 | 235.9 | 235.9 |  |  |  | 7353 | -96.8 | 1 | X34 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_8 | A=0 SLEEP=1 | 205.6 | 205.6 |  |  |  | 3978 | -94.8 | 1 | X34 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_8 | A=1 SLEEP=0 | 1244 | 1244 |  |  |  | 32510 | -96.2 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_8 | A=1 SLEEP=1 | 124.4 | 124.4 |  |  |  | 9173 | -98.6 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 4.48e-12 A/um, SS 95.9 mV/dec, DIBL 32.8 mV/V |  |
| isobufsrc_16 | A=0 SLEEP=0 | 467.4 | 467.4 |  |  |  | 13750 | -96.6 | 1 | X64 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_16 | A=0 SLEEP=1 | 410.1 | 410.1 |  |  |  | 8212 | -95.0 | 1 | X64 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_16 | A=1 SLEEP=0 | 2488 | 2488 |  |  |  | 65140 | -96.2 | 1 | X32 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| isobufsrc_16 | A=1 SLEEP=1 | 248.8 | 248.8 |  |  |  | 13330 | -98.1 | 1 | X25 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 4.48e-12 A/um, SS 95.9 mV/dec, DIBL 32.8 mV/V |  |
| inputiso0n_1 | A=0 SLEEP_B=0 | 22.70 | 22.70 |  |  |  | 2288 | -99.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 4.48e-12 A/um, SS 95.9 mV/dec, DIBL 32.8 mV/V |  |
| inputiso0n_1 | A=0 SLEEP_B=1 | 67.75 | 67.75 |  |  |  | 3266 | -97.9 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso0n_1 | A=1 SLEEP_B=0 | 58.04 | 58.04 |  |  |  | 3139 | -98.2 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso0n_1 | A=1 SLEEP_B=1 | 119.7 | 119.7 |  |  |  | 2792 | -95.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso0p_1 | A=0 SLEEP=0 | 108.8 | 108.8 |  |  |  | 4546 | -97.6 | 1 | X2 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso0p_1 | A=0 SLEEP=1 | 44.18 | 44.18 |  |  |  | 4061 | -98.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.54e-11 A/um, SS 97.4 mV/dec, DIBL 30.1 mV/V |  |
| inputiso0p_1 | A=1 SLEEP=0 | 171.6 | 171.6 |  |  |  | 3022 | -94.3 | 1 | X0 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso0p_1 | A=1 SLEEP=1 | 89.45 | 89.45 |  |  |  | 4960 | -98.2 | 1 | X3 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso1n_1 | A=0 SLEEP_B=0 | 152.3 | 152.3 |  |  |  | 3231 | -95.3 | 1 | X1 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso1n_1 | A=0 SLEEP_B=1 | 139.4 | 139.4 |  |  |  | 7431 | -98.1 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| inputiso1n_1 | A=1 SLEEP_B=0 | 143.7 | 143.7 |  |  |  | 2337 | -93.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| inputiso1n_1 | A=1 SLEEP_B=1 | 115.4 | 115.4 |  |  |  | 3614 | -96.8 | 1 | X1 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |

Median of abs(e) over the 36 graded states of every library together: 96.7%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 2 of 2 | 0 | 8 | 95.7% | no, kit median 95.7% over the 50% limit |
| section | 7 of 7 | 0 | 28 | 96.8% | no, kit median 96.8% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | inputiso1p_1 | 4 | 95.0% |  |
| named | isobufsrc_4 | 4 | 96.5% |  |
| section | isobufsrc_1 | 4 | 96.6% |  |
| section | isobufsrc_2 | 4 | 96.5% |  |
| section | isobufsrc_8 | 4 | 96.5% |  |
| section | isobufsrc_16 | 4 | 96.4% |  |
| section | inputiso0n_1 | 4 | 98.0% |  |
| section | inputiso0p_1 | 4 | 97.9% |  |
| section | inputiso1n_1 | 4 | 96.0% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 1 1 1 1 |
| isobufsrc_4 | 1 1 1 1 |
| isobufsrc_1 | 1 1 1 1 |
| isobufsrc_2 | 1 1 1 1 |
| isobufsrc_8 | 1 1 1 1 |
| isobufsrc_16 | 1 1 1 1 |
| inputiso0n_1 | 1 1 1 1 |
| inputiso0p_1 | 1 1 1 1 |
| inputiso1n_1 | 1 1 1 1 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| inputiso1p_1 | none | none |
| isobufsrc_4 | none | none |
| isobufsrc_1 | none | none |
| isobufsrc_2 | none | none |
| isobufsrc_8 | none | none |
| isobufsrc_16 | none | none |
| inputiso0n_1 | none | none |
| inputiso0p_1 | none | none |
| inputiso1n_1 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass. The second column counts the cell's shipped leakage_power groups and, of them, the ones with a positive value.

| cell | shipped leakage_power groups | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | --- | ---: | ---: | ---: |
| inputiso1p_1 | 4, 4 positive | 2410 | 2410 | 100.8 |
| isobufsrc_4 | 4, 4 positive | 7156 | 7156 | 229.4 |
| isobufsrc_1 | 4, 4 positive | 2615 | 2615 | 84.32 |
| isobufsrc_2 | 4, 4 positive | 3928 | 3928 | 129.6 |
| isobufsrc_8 | 4, 4 positive | 13250 | 13250 | 452.5 |
| isobufsrc_16 | 4, 4 positive | 25110 | 25110 | 903.5 |
| inputiso0n_1 | 4, 4 positive | 2871 | 2871 | 67.05 |
| inputiso0p_1 | 4, 4 positive | 4147 | 4147 | 103.5 |
| inputiso1n_1 | 4, 4 positive | 4153 | 4153 | 137.7 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ff and 1.95 V (reports/hdll/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip-hdll.toml (3 of 9 cells): inputiso1p_1, isobufsrc_4, isobufsrc_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| isobufsrc_2 | A=0 SLEEP=0 | 3357 | 76.67 | | not swept, not in the study sample |
| isobufsrc_2 | A=0 SLEEP=1 | 1218 | 66.48 | | not swept, not in the study sample |
| isobufsrc_2 | A=1 SLEEP=0 | 7023 | 327.7 | | not swept, not in the study sample |
| isobufsrc_2 | A=1 SLEEP=1 | 4112 | 47.43 | | not swept, not in the study sample |
| isobufsrc_8 | A=0 SLEEP=0 | 7353 | 235.9 | | not swept, not in the study sample |
| isobufsrc_8 | A=0 SLEEP=1 | 3978 | 205.6 | | not swept, not in the study sample |
| isobufsrc_8 | A=1 SLEEP=0 | 3.251e+04 | 1244 | | not swept, not in the study sample |
| isobufsrc_8 | A=1 SLEEP=1 | 9173 | 124.4 | | not swept, not in the study sample |
| isobufsrc_16 | A=0 SLEEP=0 | 1.375e+04 | 467.4 | | not swept, not in the study sample |
| isobufsrc_16 | A=0 SLEEP=1 | 8212 | 410.1 | | not swept, not in the study sample |
| isobufsrc_16 | A=1 SLEEP=0 | 6.514e+04 | 2488 | | not swept, not in the study sample |
| isobufsrc_16 | A=1 SLEEP=1 | 1.333e+04 | 248.8 | | not swept, not in the study sample |
| inputiso0n_1 | A=0 SLEEP_B=0 | 2288 | 22.7 | | not swept, not in the study sample |
| inputiso0n_1 | A=0 SLEEP_B=1 | 3266 | 67.75 | | not swept, not in the study sample |
| inputiso0n_1 | A=1 SLEEP_B=0 | 3139 | 58.04 | | not swept, not in the study sample |
| inputiso0n_1 | A=1 SLEEP_B=1 | 2792 | 119.7 | | not swept, not in the study sample |
| inputiso0p_1 | A=0 SLEEP=0 | 4546 | 108.8 | | not swept, not in the study sample |
| inputiso0p_1 | A=0 SLEEP=1 | 4061 | 44.18 | | not swept, not in the study sample |
| inputiso0p_1 | A=1 SLEEP=0 | 3022 | 171.6 | | not swept, not in the study sample |
| inputiso0p_1 | A=1 SLEEP=1 | 4960 | 89.45 | | not swept, not in the study sample |
| inputiso1n_1 | A=0 SLEEP_B=0 | 3231 | 152.3 | | not swept, not in the study sample |
| inputiso1n_1 | A=0 SLEEP_B=1 | 7431 | 139.4 | | not swept, not in the study sample |
| inputiso1n_1 | A=1 SLEEP_B=0 | 2337 | 143.7 | | not swept, not in the study sample |
| inputiso1n_1 | A=1 SLEEP_B=1 | 3614 | 115.4 | | not swept, not in the study sample |
| inputiso1p_1 | A=0 SLEEP=0 | 4436 | 117.1 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| inputiso1p_1 | A=0 SLEEP=1 | 1748 | 93.36 | 163.5 |  |
| inputiso1p_1 | A=1 SLEEP=0 | 2171 | 100.8 | 169.3 |  |
| inputiso1p_1 | A=1 SLEEP=1 | 1286 | 92.15 | 161.3 |  |
| isobufsrc_4 | A=0 SLEEP=0 | 4214 | 127.4 | 171.4 |  |
| isobufsrc_4 | A=0 SLEEP=1 | 1457 | 105.4 | 156.5 |  |
| isobufsrc_4 | A=1 SLEEP=0 | 1.609e+04 | 625 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_4 | A=1 SLEEP=1 | 6862 | 59.73 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_1 | A=0 SLEEP=0 | 3084 | 66.96 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_1 | A=0 SLEEP=1 | 1316 | 60.83 | 165.2 |  |
| isobufsrc_1 | A=1 SLEEP=0 | 3439 | 174.8 | 173.7 |  |
| isobufsrc_1 | A=1 SLEEP=1 | 2621 | 34.71 | 174.2 |  |

24 graded states of cells outside the study sample were not swept and are left out of the figures below.
8 of 12 states meet their shipped value, at a median of 167.3 C against the corner's 100 C, spread from 156.5 to 174.2 C (quartiles 161.8 and 173.2 C).
Every state taken at 167.3 C would give a kit median of 30.6% over 12 states, against 96.7% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60 of the twin library). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| inputiso1p_1 | 0.094 | A inverted | 0.069 | 0.025 | 0.098 | no |  |
| isobufsrc_4 | 0.189 | SLEEP inverted | 0.281 | -0.091 | 0.426 | no |  |
| isobufsrc_1 | 0.185 | A inverted | 0.066 | 0.119 | 0.330 | no |  |
| isobufsrc_2 | 0.189 | A from SLEEP, SLEEP from A | 0.191 | -0.002 | 0.389 | no |  |
| isobufsrc_8 | 0.104 | A inverted | 0.317 | -0.214 | 0.397 | no |  |
| isobufsrc_16 | 0.084 | A inverted | 0.316 | -0.233 | 0.394 | no |  |
| inputiso0n_1 | 0.160 | A inverted | 0.090 | 0.071 | 0.274 | no |  |
| inputiso0p_1 | 0.171 | SLEEP inverted | 0.056 | 0.116 | 0.323 | no |  |
| inputiso1n_1 | 0.142 | SLEEP_B inverted | 0.047 | 0.095 | 0.095 | yes | 96.4 |

- inputiso1n_1: SLEEP_B inverted scores 0.047 against 0.142 as shipped; the kit median with it is 96.4%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| isobufsrc | A=0 SLEEP=0 | 1 | 66.96 | 1 | 3084 | 1 |
| isobufsrc | A=0 SLEEP=0 | 2 | 76.67 | 1.15 | 3357 | 1.09 |
| isobufsrc | A=0 SLEEP=0 | 4 | 127.4 | 1.9 | 4214 | 1.37 |
| isobufsrc | A=0 SLEEP=0 | 8 | 235.9 | 3.52 | 7353 | 2.38 |
| isobufsrc | A=0 SLEEP=0 | 16 | 467.4 | 6.98 | 13750 | 4.46 |
| isobufsrc | A=0 SLEEP=1 | 1 | 60.83 | 1 | 1316 | 1 |
| isobufsrc | A=0 SLEEP=1 | 2 | 66.48 | 1.09 | 1218 | 0.925 |
| isobufsrc | A=0 SLEEP=1 | 4 | 105.4 | 1.73 | 1457 | 1.11 |
| isobufsrc | A=0 SLEEP=1 | 8 | 205.6 | 3.38 | 3978 | 3.02 |
| isobufsrc | A=0 SLEEP=1 | 16 | 410.1 | 6.74 | 8212 | 6.24 |
| isobufsrc | A=1 SLEEP=0 | 1 | 174.8 | 1 | 3439 | 1 |
| isobufsrc | A=1 SLEEP=0 | 2 | 327.7 | 1.87 | 7023 | 2.04 |
| isobufsrc | A=1 SLEEP=0 | 4 | 625.0 | 3.58 | 16090 | 4.68 |
| isobufsrc | A=1 SLEEP=0 | 8 | 1244 | 7.12 | 32510 | 9.45 |
| isobufsrc | A=1 SLEEP=0 | 16 | 2488 | 14.2 | 65140 | 18.9 |
| isobufsrc | A=1 SLEEP=1 | 1 | 34.71 | 1 | 2621 | 1 |
| isobufsrc | A=1 SLEEP=1 | 2 | 47.43 | 1.37 | 4112 | 1.57 |
| isobufsrc | A=1 SLEEP=1 | 4 | 59.73 | 1.72 | 6862 | 2.62 |
| isobufsrc | A=1 SLEEP=1 | 8 | 124.4 | 3.58 | 9173 | 3.5 |
| isobufsrc | A=1 SLEEP=1 | 16 | 248.8 | 7.17 | 13330 | 5.09 |

Not monotonic in drive strength:

- isobufsrc A=0 SLEEP=1, shipped: _2 (1218 pW) under _1 (1316 pW).

The largest departure from the kit's scaling is isobufsrc A=0 SLEEP=0 at _16: 6.98 times the weakest drive here against 4.46 shipped (0.19 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| isobufsrc | A=0 SLEEP=0 | 16 | 6.98 | 4.46 | 0.19 |

## Twins in the other library

Each cell beside its twin of sky130_fd_sc_hd, state by state, both measured here from their own extracted layouts at ff_100C_1v95, so a difference is a layout difference. Powers in pW. Where the two differ by more than a factor of 2, the last column says what sets their leaking devices apart.

| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin | differs in |
| --- | --- | --- | ---: | ---: | ---: | --- | --- | --- |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 580.5 | 0.202 | X2 nfet_01v8 0.42/0.15 | X4 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 148.6 | 0.628 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 170.7 | 0.591 | X5 nfet_01v8 0.65/0.15 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 105.1 | 0.877 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 1982 | 0.0643 | X17 nfet_01v8 0.65/0.15 | X4 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 1 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 184.2 | 0.572 | X17 nfet_01v8 0.65/0.15 | X12 nfet_01v8 0.65/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 625.0 | 1087 | 0.575 | X13 nfet_01v8 0.65/0.15 | X14 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 1588 | 0.0376 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=0 | 66.96 | 530.7 | 0.126 | X3 nfet_01v8 0.42/0.15 | X0 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=1 | 60.83 | 79.75 | 0.763 | X3 nfet_01v8 0.42/0.15 | X4 nfet_01v8 0.42/0.15 |  |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=0 | 174.8 | 245.0 | 0.713 | X0 nfet_01v8 0.65/0.15 | X1 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=1 | 34.71 | 371.6 | 0.0934 | X2 pfet_01v8_hvt 0.42/0.18 | X0 pfet_01v8_hvt 1/0.15 | W 0.42 against 1 um, L 0.18 against 0.15 um |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=0 | 76.67 | 1004 | 0.0764 | X5 nfet_01v8 0.42/0.15 | X9 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=1 | 66.48 | 107.3 | 0.619 | X5 nfet_01v8 0.42/0.15 | X8 nfet_01v8 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=0 | 327.7 | 397.0 | 0.826 | X0 nfet_01v8 0.65/0.15 | X7 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=1 | 47.43 | 650.4 | 0.0729 | X1 pfet_01v8_hvt 0.42/0.18 | X9 pfet_01v8_hvt 1/0.15 | W 0.42 against 1 um, L 0.18 against 0.15 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=0 | 235.9 | 2366 | 0.0997 | X34 nfet_01v8 0.65/0.15 | X23 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 1 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=1 | 205.6 | 360.1 | 0.571 | X34 nfet_01v8 0.65/0.15 | X6 nfet_01v8 0.65/0.15 |  |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=0 | 1244 | 2168 | 0.574 | X12 nfet_01v8 0.65/0.15 | X33 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=1 | 124.4 | 4761 | 0.0261 | X11 pfet_01v8_hvt 1/0.18 | X33 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=0 | 467.4 | 4726 | 0.0989 | X64 nfet_01v8 0.65/0.15 | X37 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 1 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=1 | 410.1 | 715.6 | 0.573 | X64 nfet_01v8 0.65/0.15 | X10 nfet_01v8 0.65/0.15 |  |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=0 | 2488 | 4336 | 0.574 | X32 nfet_01v8 0.65/0.15 | X19 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=1 | 248.8 | 9522 | 0.0261 | X25 pfet_01v8_hvt 1/0.18 | X19 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 22.70 | 486.7 | 0.0467 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 67.75 | 531.7 | 0.127 | X5 nfet_01v8 0.42/0.15 | X1 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 58.04 | 522.0 | 0.111 | X5 nfet_01v8 0.42/0.15 | X1 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 119.7 | 260.9 | 0.459 | X3 nfet_01v8 0.65/0.15 | X3 pfet_01v8_hvt 0.42/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 0.42 um |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=0 | 108.8 | 572.7 | 0.19 | X2 nfet_01v8 0.42/0.15 | X1 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=1 | 44.18 | 578.5 | 0.0764 | X6 pfet_01v8_hvt 0.42/0.18 | X1 pfet_01v8_hvt 1/0.15 | W 0.42 against 1 um, L 0.18 against 0.15 um |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=0 | 171.6 | 312.7 | 0.549 | X0 nfet_01v8 0.65/0.15 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=1 | 89.45 | 623.7 | 0.143 | X3 nfet_01v8 0.42/0.15 | X1 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 152.3 | 222.6 | 0.684 | X1 nfet_01v8 0.65/0.15 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 139.4 | 673.3 | 0.207 | X0 nfet_01v8 0.42/0.15 | X5 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.42 against 1 um |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 143.7 | 157.0 | 0.915 | X1 nfet_01v8 0.65/0.15 | X3 nfet_01v8 0.65/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 115.4 | 241.8 | 0.477 | X1 nfet_01v8 0.65/0.15 | X6 pfet_01v8_hvt 0.42/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 0.42 um |

The other cells of sky130_fd_sc_hd have no twin here: lpflow_clkinvkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12, lpflow_bleeder_1 (no such macro in sky130_fd_sc_hdll_merged.lef).

The largest difference is isobufsrc_8 A=1 SLEEP=1, 0.0261 times its twin (leaking device X11 pfet_01v8_hvt 1/0.18 here, X33 pfet_01v8_hvt 1/0.15 in the twin).
