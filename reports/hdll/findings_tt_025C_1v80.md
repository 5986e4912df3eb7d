# Leakage findings at tt_025C_1v80

Run: `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-20 17:51 UTC`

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

Median of abs(e) over the 8 graded states of every library together: 85.4%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state in it, held to 50%. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | graded states | kit median | released here |
| --- | ---: | ---: | --- | --- |
| named | 2 of 2 | 8 | 85.4% | no, kit median 85.4% over the 50% limit |
| section | 0 of 7 | 0 | none, no cell built | no, no cell built yet |

| library | cell | graded states | cell median |
| --- | --- | ---: | ---: |
| named | inputiso1p_1 | 4 | 77.8% |
| named | isobufsrc_4 | 4 | 85.8% |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 2 3 9 1 |
| isobufsrc_4 | 9 1 2 1 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| inputiso1p_1 | none | none |
| isobufsrc_4 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass.

| cell | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | ---: | ---: | ---: |
| inputiso1p_1 | 101.5 | 101.5 | 1.973 |
| isobufsrc_4 | 1116 | 1116 | 2.020 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at tt and 1.8 V (reports/hdll/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip-hdll.toml (2 of 2 cells): inputiso1p_1, isobufsrc_4. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 1.617 | 0.7042 | 55.4 |  |
| inputiso1p_1 | A=0 SLEEP=1 | 0.5026 | 0.2972 | 34.0 |  |
| inputiso1p_1 | A=1 SLEEP=0 | 0.6814 | 3.445 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| inputiso1p_1 | A=1 SLEEP=1 | 403.3 | 3.445 | 153.8 |  |
| isobufsrc_4 | A=0 SLEEP=0 | 1.092 | 2.579 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| isobufsrc_4 | A=0 SLEEP=1 | 4456 | 2.576 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| isobufsrc_4 | A=1 SLEEP=0 | 5.65 | 2.229 | 41.4 |  |
| isobufsrc_4 | A=1 SLEEP=1 | 2.459 | 0.696 | 70.7 |  |

5 of 8 states meet their shipped value, at a median of 55.4 C against the corner's 25 C, spread from 34.0 to 153.8 C (quartiles 37.7 and 112.3 C).
Every state taken at 55.4 C would give a kit median of 112.5% over 8 states, against 85.4% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.269 decade, the spread at ss_n40C_1v60 of the twin library). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| inputiso1p_1 | 0.532 | A inverted | 0.411 | 0.122 | 0.223 | no |  |
| isobufsrc_4 | 0.461 | A inverted | 0.325 | 0.136 | 0.275 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Twins in the other library

Each cell beside its twin of sky130_fd_sc_hd, state by state, both measured here from their own extracted layouts at tt_025C_1v80, so a difference is a layout difference. Powers in pW.

| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin |
| --- | --- | --- | ---: | ---: | ---: | --- | --- |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.7042 | 2.817 | 0.25 | X3 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.2972 | 0.3534 | 0.841 | X5 nfet_01v8 0.65/0.15 | X2 nfet_01v8 0.65/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=0 | 3.445 | 4.257 | 0.809 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=1 | 3.445 | 4.254 | 0.81 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=0 | 2.579 | 11.03 | 0.234 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.576 | 11.01 | 0.234 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 2.229 | 4.341 | 0.513 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.6960 | 3.208 | 0.217 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 |

The other cells of sky130_fd_sc_hd have no twin here: lpflow_clkinvkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4 (no such macro in sky130_fd_sc_hdll_merged.lef).

The largest difference is isobufsrc_4 A=1 SLEEP=1, 0.217 times its twin (leaking device X5 pfet_01v8_hvt 1/0.18 here, X14 pfet_01v8_hvt 1/0.15 in the twin).
