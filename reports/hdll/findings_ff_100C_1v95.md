# Leakage findings at ff_100C_1v95

Run: `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-20 17:51 UTC`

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

Median of abs(e) over the 8 graded states of every library together: 95.7%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state in it, held to 50%. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | graded states | kit median | released here |
| --- | ---: | ---: | --- | --- |
| named | 2 of 2 | 8 | 95.7% | no, kit median 95.7% over the 50% limit |
| section | 0 of 7 | 0 | none, no cell built | no, no cell built yet |

| library | cell | graded states | cell median |
| --- | --- | ---: | ---: |
| named | inputiso1p_1 | 4 | 95.0% |
| named | isobufsrc_4 | 4 | 96.5% |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 1 1 1 1 |
| isobufsrc_4 | 1 1 1 1 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| inputiso1p_1 | none | none |
| isobufsrc_4 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass.

| cell | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | ---: | ---: | ---: |
| inputiso1p_1 | 2410 | 2410 | 100.8 |
| isobufsrc_4 | 7156 | 7156 | 229.4 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ff and 1.95 V (reports/hdll/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip-hdll.toml (2 of 2 cells): inputiso1p_1, isobufsrc_4. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 4436 | 117.1 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| inputiso1p_1 | A=0 SLEEP=1 | 1748 | 93.36 | 163.5 |  |
| inputiso1p_1 | A=1 SLEEP=0 | 2171 | 100.8 | 169.3 |  |
| inputiso1p_1 | A=1 SLEEP=1 | 1286 | 92.15 | 161.3 |  |
| isobufsrc_4 | A=0 SLEEP=0 | 4214 | 127.4 | 171.4 |  |
| isobufsrc_4 | A=0 SLEEP=1 | 1457 | 105.4 | 156.5 |  |
| isobufsrc_4 | A=1 SLEEP=0 | 1.609e+04 | 625 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_4 | A=1 SLEEP=1 | 6862 | 59.73 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |

5 of 8 states meet their shipped value, at a median of 163.5 C against the corner's 100 C, spread from 156.5 to 171.4 C (quartiles 158.9 and 170.4 C).
Every state taken at 163.5 C would give a kit median of 35.6% over 8 states, against 95.7% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.269 decade, the spread at ss_n40C_1v60 of the twin library). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| inputiso1p_1 | 0.094 | A inverted | 0.069 | 0.025 | 0.098 | no |  |
| isobufsrc_4 | 0.189 | SLEEP inverted | 0.281 | -0.091 | 0.305 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Twins in the other library

Each cell beside its twin of sky130_fd_sc_hd, state by state, both measured here from their own extracted layouts at ff_100C_1v95, so a difference is a layout difference. Powers in pW.

| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin |
| --- | --- | --- | ---: | ---: | ---: | --- | --- |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=0 | 117.1 | 580.5 | 0.202 | X2 nfet_01v8 0.42/0.15 | X4 pfet_01v8_hvt 1/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=1 | 93.36 | 148.6 | 0.628 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=0 | 100.8 | 170.7 | 0.591 | X5 nfet_01v8 0.65/0.15 | X5 pfet_01v8_hvt 0.42/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=1 | 92.15 | 105.1 | 0.877 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=0 | 127.4 | 1982 | 0.0643 | X17 nfet_01v8 0.65/0.15 | X4 pfet_01v8_hvt 1/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=1 | 105.4 | 184.2 | 0.572 | X17 nfet_01v8 0.65/0.15 | X12 nfet_01v8 0.65/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 625.0 | 1087 | 0.575 | X13 nfet_01v8 0.65/0.15 | X14 pfet_01v8_hvt 1/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=1 | 59.73 | 1588 | 0.0376 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 |

The other cells of sky130_fd_sc_hd have no twin here: lpflow_clkinvkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4 (no such macro in sky130_fd_sc_hdll_merged.lef).

The largest difference is isobufsrc_4 A=1 SLEEP=1, 0.0376 times its twin (leaking device X5 pfet_01v8_hvt 1/0.18 here, X14 pfet_01v8_hvt 1/0.15 in the twin).
