# Leakage findings at tt_025C_1v80

Run: `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:31 UTC`

We grade the state leakage measured in ngspice (build/hdll/states/tt_025C_1v80.csv) against the shipped Liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 0.7042 |  |  |  | 1.617 | -56.5 | 2 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.2972 |  |  |  | 0.5026 | -40.9 | 3 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 3.445 |  |  |  | 0.6814 | +405.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 3.445 |  |  |  | 403.3 | -99.1 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 2.579 |  |  |  | 1.092 | +136.2 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 2.576 |  |  |  | 4456 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 2.229 |  |  |  | 5.650 | -60.6 | 2 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_4 | A=1 SLEEP=1 | 0.6960 | 0.6960 |  |  |  | 2.459 | -71.7 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_1 | A=0 SLEEP=0 | 0.6498 | 0.6498 |  |  |  | 1.069 | -39.2 | 3 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_1 | A=0 SLEEP=1 | 0.6488 | 0.6488 |  |  |  | 1244 | -99.9 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_1 | A=1 SLEEP=0 | 3.649 | 3.649 |  |  |  | 1.079 | +238.3 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| isobufsrc_1 | A=1 SLEEP=1 | 3.266 | 3.266 |  |  |  | 0.8500 | +284.2 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| isobufsrc_2 | A=0 SLEEP=0 | 1.243 | 1.243 |  |  |  | 1.008 | +23.2 | 6 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_2 | A=0 SLEEP=1 | 1.241 | 1.241 |  |  |  | 2143 | -99.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_2 | A=1 SLEEP=0 | 4.057 | 4.057 |  |  |  | 2.528 | +60.5 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| isobufsrc_2 | A=1 SLEEP=1 | 3.292 | 3.292 |  |  |  | 1.582 | +108.0 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| isobufsrc_8 | A=0 SLEEP=0 | 0.6096 | 0.6096 |  |  |  | 2.035 | -70.1 | 1 | X34 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| isobufsrc_8 | A=0 SLEEP=1 | 5.150 | 5.150 |  |  |  | 2875 | -99.8 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_8 | A=1 SLEEP=0 | 4.455 | 4.455 |  |  |  | 10.86 | -59.0 | 2 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_8 | A=1 SLEEP=1 | 5.936 | 5.936 |  |  |  | 2.516 | +136.0 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_16 | A=0 SLEEP=0 | 1.218 | 1.218 |  |  |  | 3.838 | -68.3 | 2 | X64 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| isobufsrc_16 | A=0 SLEEP=1 | 10.30 | 10.30 |  |  |  | 3090 | -99.7 | 1 | X63 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_16 | A=1 SLEEP=0 | 8.910 | 8.910 |  |  |  | 21.78 | -59.1 | 2 | X25 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| isobufsrc_16 | A=1 SLEEP=1 | 11.87 | 11.87 |  |  |  | 3.208 | +270.1 | 9 | X25 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso0n_1 | A=0 SLEEP_B=0 | 0.6002 | 0.6002 |  |  |  | 0.7967 | -24.7 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso0n_1 | A=0 SLEEP_B=1 | 0.6502 | 0.6502 |  |  |  | 1.156 | -43.8 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso0n_1 | A=1 SLEEP_B=0 | 0.6371 | 0.6371 |  |  |  | 1.110 | -42.6 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso0n_1 | A=1 SLEEP_B=1 | 6.684 | 6.684 |  |  |  | 0.8165 | +718.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso0p_1 | A=0 SLEEP=0 | 0.6919 | 0.6919 |  |  |  | 1.731 | -60.0 | 2 | X7 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 8.31e-16 A/um, SS 76.1 mV/dec, DIBL 33.9 mV/V |  |
| inputiso0p_1 | A=0 SLEEP=1 | 3.840 | 3.840 |  |  |  | 1.491 | +157.6 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso0p_1 | A=1 SLEEP=0 | 6.739 | 6.739 |  |  |  | 0.8408 | +701.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso0p_1 | A=1 SLEEP=1 | 3.890 | 3.890 |  |  |  | 1.803 | +115.8 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso1n_1 | A=0 SLEEP_B=0 | 3.500 | 3.500 |  |  |  | 1.091 | +220.8 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso1n_1 | A=0 SLEEP_B=1 | 3.944 | 3.944 |  |  |  | 3.069 | +28.5 | 6 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso1n_1 | A=1 SLEEP_B=0 | 3.500 | 3.500 |  |  |  | 0.9515 | +267.8 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |
| inputiso1n_1 | A=1 SLEEP_B=1 | 3.537 | 3.537 |  |  |  | 1.386 | +155.2 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.85e-15 A/um, SS 77.5 mV/dec, DIBL 24.9 mV/V |  |

Median of abs(e) over the 36 graded states of every library together: 99.7%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 2 of 2 | 0 | 8 | 85.4% | no, kit median 85.4% over the 50% limit |
| section | 7 of 7 | 0 | 28 | 99.9% | no, kit median 99.9% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | inputiso1p_1 | 4 | 77.8% |  |
| named | isobufsrc_4 | 4 | 85.8% |  |
| section | isobufsrc_1 | 4 | 169.1% |  |
| section | isobufsrc_2 | 4 | 80.2% |  |
| section | isobufsrc_8 | 4 | 84.9% |  |
| section | isobufsrc_16 | 4 | 84.0% |  |
| section | inputiso0n_1 | 4 | 43.2% |  |
| section | inputiso0p_1 | 4 | 136.7% |  |
| section | inputiso1n_1 | 4 | 188.0% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 2 3 9 1 |
| isobufsrc_4 | 9 1 2 1 |
| isobufsrc_1 | 3 1 9 9 |
| isobufsrc_2 | 6 1 8 9 |
| isobufsrc_8 | 1 1 2 9 |
| isobufsrc_16 | 2 1 2 9 |
| inputiso0n_1 | 4 3 3 9 |
| inputiso0p_1 | 2 9 9 9 |
| inputiso1n_1 | 9 6 9 9 |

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
| inputiso1p_1 | 4, 4 positive | 101.5 | 101.5 | 1.973 |
| isobufsrc_4 | 4, 4 positive | 1116 | 1116 | 2.020 |
| isobufsrc_1 | 4, 4 positive | 311.8 | 311.8 | 2.053 |
| isobufsrc_2 | 4, 4 positive | 537.1 | 537.1 | 2.458 |
| isobufsrc_8 | 4, 4 positive | 722.6 | 722.6 | 4.038 |
| isobufsrc_16 | 4, 4 positive | 779.8 | 779.8 | 8.075 |
| inputiso0n_1 | 4, 4 positive | 0.9698 | 0.9698 | 2.143 |
| inputiso0p_1 | 4, 4 positive | 1.466 | 1.466 | 3.790 |
| inputiso1n_1 | 4, 4 positive | 1.624 | 1.624 | 3.620 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at tt and 1.8 V (reports/hdll/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip-hdll.toml (3 of 9 cells): inputiso1p_1, isobufsrc_4, isobufsrc_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| isobufsrc_2 | A=0 SLEEP=0 | 1.008 | 1.243 | | not swept, not in the study sample |
| isobufsrc_2 | A=0 SLEEP=1 | 2143 | 1.241 | | not swept, not in the study sample |
| isobufsrc_2 | A=1 SLEEP=0 | 2.528 | 4.057 | | not swept, not in the study sample |
| isobufsrc_2 | A=1 SLEEP=1 | 1.582 | 3.292 | | not swept, not in the study sample |
| isobufsrc_8 | A=0 SLEEP=0 | 2.035 | 0.6096 | | not swept, not in the study sample |
| isobufsrc_8 | A=0 SLEEP=1 | 2875 | 5.15 | | not swept, not in the study sample |
| isobufsrc_8 | A=1 SLEEP=0 | 10.86 | 4.455 | | not swept, not in the study sample |
| isobufsrc_8 | A=1 SLEEP=1 | 2.516 | 5.936 | | not swept, not in the study sample |
| isobufsrc_16 | A=0 SLEEP=0 | 3.838 | 1.218 | | not swept, not in the study sample |
| isobufsrc_16 | A=0 SLEEP=1 | 3090 | 10.3 | | not swept, not in the study sample |
| isobufsrc_16 | A=1 SLEEP=0 | 21.78 | 8.91 | | not swept, not in the study sample |
| isobufsrc_16 | A=1 SLEEP=1 | 3.208 | 11.87 | | not swept, not in the study sample |
| inputiso0n_1 | A=0 SLEEP_B=0 | 0.7967 | 0.6002 | | not swept, not in the study sample |
| inputiso0n_1 | A=0 SLEEP_B=1 | 1.156 | 0.6502 | | not swept, not in the study sample |
| inputiso0n_1 | A=1 SLEEP_B=0 | 1.11 | 0.6371 | | not swept, not in the study sample |
| inputiso0n_1 | A=1 SLEEP_B=1 | 0.8165 | 6.684 | | not swept, not in the study sample |
| inputiso0p_1 | A=0 SLEEP=0 | 1.731 | 0.6919 | | not swept, not in the study sample |
| inputiso0p_1 | A=0 SLEEP=1 | 1.491 | 3.84 | | not swept, not in the study sample |
| inputiso0p_1 | A=1 SLEEP=0 | 0.8408 | 6.739 | | not swept, not in the study sample |
| inputiso0p_1 | A=1 SLEEP=1 | 1.803 | 3.89 | | not swept, not in the study sample |
| inputiso1n_1 | A=0 SLEEP_B=0 | 1.091 | 3.5 | | not swept, not in the study sample |
| inputiso1n_1 | A=0 SLEEP_B=1 | 3.069 | 3.944 | | not swept, not in the study sample |
| inputiso1n_1 | A=1 SLEEP_B=0 | 0.9515 | 3.5 | | not swept, not in the study sample |
| inputiso1n_1 | A=1 SLEEP_B=1 | 1.386 | 3.537 | | not swept, not in the study sample |
| inputiso1p_1 | A=0 SLEEP=0 | 1.617 | 0.7042 | 55.4 |  |
| inputiso1p_1 | A=0 SLEEP=1 | 0.5026 | 0.2972 | 34.0 |  |
| inputiso1p_1 | A=1 SLEEP=0 | 0.6814 | 3.445 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| inputiso1p_1 | A=1 SLEEP=1 | 403.3 | 3.445 | 153.8 |  |
| isobufsrc_4 | A=0 SLEEP=0 | 1.092 | 2.579 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| isobufsrc_4 | A=0 SLEEP=1 | 4456 | 2.576 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_4 | A=1 SLEEP=0 | 5.65 | 2.229 | 41.4 |  |
| isobufsrc_4 | A=1 SLEEP=1 | 2.459 | 0.696 | 70.7 |  |
| isobufsrc_1 | A=0 SLEEP=0 | 1.069 | 0.6498 | 52.9 |  |
| isobufsrc_1 | A=0 SLEEP=1 | 1244 | 0.6488 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_1 | A=1 SLEEP=0 | 1.079 | 3.649 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| isobufsrc_1 | A=1 SLEEP=1 | 0.85 | 3.266 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |

24 graded states of cells outside the study sample were not swept and are left out of the figures below.
6 of 12 states meet their shipped value, at a median of 54.2 C against the corner's 25 C, spread from 34.0 to 153.8 C (quartiles 39.6 and 91.5 C).
Every state taken at 54.2 C would give a kit median of 104.7% over 12 states, against 99.7% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60 of the twin library). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| inputiso1p_1 | 0.532 | A inverted | 0.411 | 0.122 | 0.264 | no |  |
| isobufsrc_4 | 0.461 | A inverted | 0.325 | 0.136 | 0.392 | no |  |
| isobufsrc_1 | 0.400 | A inverted | 0.376 | 0.024 | 0.334 | no |  |
| isobufsrc_2 | 0.114 | SLEEP inverted | 0.159 | -0.046 | 0.257 | no |  |
| isobufsrc_8 | 0.448 | SLEEP inverted | 0.333 | 0.116 | 0.268 | no |  |
| isobufsrc_16 | 0.533 | SLEEP inverted | 0.353 | 0.180 | 0.268 | no |  |
| inputiso0n_1 | 0.063 | A from SLEEP_B, SLEEP_B from A | 0.068 | -0.004 | 0.257 | no |  |
| inputiso0p_1 | 0.285 | A inverted | 0.131 | 0.154 | 0.239 | no |  |
| inputiso1n_1 | 0.079 | A inverted | 0.056 | 0.024 | 0.052 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| isobufsrc | A=0 SLEEP=0 | 1 | 0.6498 | 1 | 1.069 | 1 |
| isobufsrc | A=0 SLEEP=0 | 2 | 1.243 | 1.91 | 1.008 | 0.943 |
| isobufsrc | A=0 SLEEP=0 | 4 | 2.579 | 3.97 | 1.092 | 1.02 |
| isobufsrc | A=0 SLEEP=0 | 8 | 0.6096 | 0.938 | 2.035 | 1.9 |
| isobufsrc | A=0 SLEEP=0 | 16 | 1.218 | 1.87 | 3.838 | 3.59 |
| isobufsrc | A=0 SLEEP=1 | 1 | 0.6488 | 1 | 1244 | 1 |
| isobufsrc | A=0 SLEEP=1 | 2 | 1.241 | 1.91 | 2143 | 1.72 |
| isobufsrc | A=0 SLEEP=1 | 4 | 2.576 | 3.97 | 4456 | 3.58 |
| isobufsrc | A=0 SLEEP=1 | 8 | 5.150 | 7.94 | 2875 | 2.31 |
| isobufsrc | A=0 SLEEP=1 | 16 | 10.30 | 15.9 | 3090 | 2.48 |
| isobufsrc | A=1 SLEEP=0 | 1 | 3.649 | 1 | 1.079 | 1 |
| isobufsrc | A=1 SLEEP=0 | 2 | 4.057 | 1.11 | 2.528 | 2.34 |
| isobufsrc | A=1 SLEEP=0 | 4 | 2.229 | 0.611 | 5.650 | 5.24 |
| isobufsrc | A=1 SLEEP=0 | 8 | 4.455 | 1.22 | 10.86 | 10.1 |
| isobufsrc | A=1 SLEEP=0 | 16 | 8.910 | 2.44 | 21.78 | 20.2 |
| isobufsrc | A=1 SLEEP=1 | 1 | 3.266 | 1 | 0.8500 | 1 |
| isobufsrc | A=1 SLEEP=1 | 2 | 3.292 | 1.01 | 1.582 | 1.86 |
| isobufsrc | A=1 SLEEP=1 | 4 | 0.6960 | 0.213 | 2.459 | 2.89 |
| isobufsrc | A=1 SLEEP=1 | 8 | 5.936 | 1.82 | 2.516 | 2.96 |
| isobufsrc | A=1 SLEEP=1 | 16 | 11.87 | 3.64 | 3.208 | 3.77 |

Not monotonic in drive strength:

- isobufsrc A=0 SLEEP=0, ours: _8 (0.6096 pW) under _4 (2.579 pW).
- isobufsrc A=0 SLEEP=0, shipped: _2 (1.008 pW) under _1 (1.069 pW).
- isobufsrc A=0 SLEEP=1, shipped: _8 (2875 pW) under _4 (4456 pW).
- isobufsrc A=1 SLEEP=0, ours: _4 (2.229 pW) under _2 (4.057 pW).
- isobufsrc A=1 SLEEP=1, ours: _4 (0.6960 pW) under _2 (3.292 pW).

The largest departure from the kit's scaling is isobufsrc A=1 SLEEP=1 at _4: 0.213 times the weakest drive here against 2.89 shipped (1.13 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| isobufsrc | A=1 SLEEP=1 | 4 | 0.213 | 2.89 | 1.13 |

## Twins in the other library

Each cell beside its twin of sky130_fd_sc_hd, state by state, both measured here from their own extracted layouts at tt_025C_1v80, so a difference is a layout difference. Powers in pW. Where the two differ by more than a factor of 2, the last column says what sets their leaking devices apart.

| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin | differs in |
| --- | --- | --- | ---: | ---: | ---: | --- | --- | --- |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 2.817 | 0.25 | X3 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.3534 | 0.841 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 4.257 | 0.809 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 4.254 | 0.81 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 11.03 | 0.234 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 11.01 | 0.234 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 4.341 | 0.513 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.6960 | 3.208 | 0.217 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.6498 | 2.763 | 0.235 | X5 pfet_01v8_hvt 1/0.18 | X0 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.6488 | 2.756 | 0.235 | X5 pfet_01v8_hvt 1/0.18 | X0 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=0 | 3.649 | 4.461 | 0.818 | X2 pfet_01v8_hvt 0.42/0.18 | X1 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=1 | 3.266 | 4.178 | 0.782 | X2 pfet_01v8_hvt 0.42/0.18 | X1 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1.243 | 5.469 | 0.227 | X6 pfet_01v8_hvt 1/0.18 | X9 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=1 | 1.241 | 5.456 | 0.227 | X6 pfet_01v8_hvt 1/0.18 | X9 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=0 | 4.057 | 4.869 | 0.833 | X1 pfet_01v8_hvt 0.42/0.18 | X7 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=1 | 3.292 | 4.303 | 0.765 | X1 pfet_01v8_hvt 0.42/0.18 | X7 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.6096 | 1.406 | 0.433 | X34 nfet_01v8 0.65/0.15 | X6 nfet_01v8 0.65/0.15 | the same model and size |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=1 | 5.150 | 22.01 | 0.234 | X24 pfet_01v8_hvt 1/0.18 | X23 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=0 | 4.455 | 8.680 | 0.513 | X11 pfet_01v8_hvt 1/0.18 | X33 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=1 | 5.936 | 27.07 | 0.219 | X11 pfet_01v8_hvt 1/0.18 | X33 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=0 | 1.218 | 2.811 | 0.433 | X64 nfet_01v8 0.65/0.15 | X10 nfet_01v8 0.65/0.15 | the same model and size |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=1 | 10.30 | 44.01 | 0.234 | X63 pfet_01v8_hvt 1/0.18 | X37 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=0 | 8.910 | 17.36 | 0.513 | X25 pfet_01v8_hvt 1/0.18 | X19 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=1 | 11.87 | 54.14 | 0.219 | X25 pfet_01v8_hvt 1/0.18 | X19 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 0.6002 | 2.713 | 0.221 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.6502 | 2.763 | 0.235 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.6371 | 2.750 | 0.232 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 6.684 | 8.309 | 0.804 | X1 pfet_01v8_hvt 0.42/0.18 | X3 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=0 | 0.6919 | 2.805 | 0.247 | X7 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=1 | 3.840 | 6.765 | 0.568 | X6 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=0 | 6.739 | 8.364 | 0.806 | X4 pfet_01v8_hvt 0.42/0.18 | X0 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=1 | 3.890 | 6.815 | 0.571 | X6 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 3.500 | 4.313 | 0.812 | X7 pfet_01v8_hvt 0.42/0.18 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 3.944 | 6.870 | 0.574 | X2 pfet_01v8_hvt 0.42/0.18 | X6 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 3.500 | 4.309 | 0.812 | X7 pfet_01v8_hvt 0.42/0.18 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 3.537 | 4.406 | 0.803 | X2 pfet_01v8_hvt 0.42/0.18 | X6 pfet_01v8_hvt 0.42/0.15 |  |

The other cells of sky130_fd_sc_hd have no twin here: lpflow_clkinvkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12, lpflow_bleeder_1 (no such macro in sky130_fd_sc_hdll_merged.lef).

The largest difference is isobufsrc_4 A=1 SLEEP=1, 0.217 times its twin (leaking device X5 pfet_01v8_hvt 1/0.18 here, X14 pfet_01v8_hvt 1/0.15 in the twin).
