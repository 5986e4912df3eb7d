# Leakage findings at ss_n40C_1v44

Run: `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-20 17:51 UTC`

We grade the state leakage measured in ngspice (build/hdll/states/ss_n40C_1v44.csv) against the shipped Liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 |  |  |  |  |  |  | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002109 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell, unresolved VPWR, no zero-gmin figure (a free node moved 2.33 mV) |
| inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=0 SLEEP=0 | 0.04070 | 0.04070 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=0 SLEEP=1 | 0.04070 | 0.04070 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01026 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |

No cell-state can be graded at this corner, so there is no kit median for any library, and none can be released on one.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state in it, held to 50%. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | graded states | kit median | released here |
| --- | ---: | ---: | --- | --- |
| named | 2 of 2 | 0 | none, the kit ships no positive leakage figure for any of its states | no, no cell-state can be graded: the kit ships no leakage_power group for either twin |
| section | 0 of 7 | 0 | none, no cell built | no, no cell built yet |

| library | cell | graded states | cell median |
| --- | --- | ---: | ---: |
| named | inputiso1p_1 | 0 |  |
| named | isobufsrc_4 | 0 |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 0 0 0 0 |
| isobufsrc_4 | 0 0 0 0 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| inputiso1p_1 | none | none |
| isobufsrc_4 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass.

| cell | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | ---: | ---: | ---: |
| inputiso1p_1 | 0 |  | 0.08033 |
| isobufsrc_4 | 0 |  | 0.02558 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.
