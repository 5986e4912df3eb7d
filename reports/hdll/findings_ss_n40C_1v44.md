# Leakage findings at ss_n40C_1v44

Run: `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:31 UTC`

We grade the state leakage measured in ngspice (build/hdll/states/ss_n40C_1v44.csv) against the shipped Liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 |  |  |  |  |  |  | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002109 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell, unresolved VPWR, no zero-gmin figure (a free node moved 2.36 mV) |
| inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.1555 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=0 SLEEP=0 | 0.04070 | 0.04070 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=0 SLEEP=1 | 0.04070 | 0.04070 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.01068 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.01026 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_1 | A=0 SLEEP=0 | 0.01016 | 0.01016 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_1 | A=0 SLEEP=1 | 0.01016 | 0.01016 |  |  |  |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_1 | A=1 SLEEP=0 | 0.1555 | 0.1555 |  |  |  |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_1 | A=1 SLEEP=1 | 0.1554 | 0.1554 |  |  |  |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_2 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted, ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_2 | A=0 SLEEP=1 | 0.02032 | 0.02032 |  |  |  |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_2 | A=1 SLEEP=0 | 0.1557 | 0.1557 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_2 | A=1 SLEEP=1 | 0.1554 | 0.1554 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_8 | A=0 SLEEP=0 | 0.0003418 | 0.0003418 |  |  |  |  |  |  | X32 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 6.79e-17 A/um, SS 67.4 mV/dec, DIBL 46.4 mV/V | ungraded: the kit ships no leakage_power group for the cell, unresolved VPWR, no zero-gmin figure (a free node moved 13.4 mV) |
| isobufsrc_8 | A=0 SLEEP=1 | 0.08139 | 0.08139 |  |  |  |  |  |  | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_8 | A=1 SLEEP=0 | 0.02137 | 0.02137 |  |  |  |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_8 | A=1 SLEEP=1 | 0.1016 | 0.1016 |  |  |  |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_16 | A=0 SLEEP=0 | 0.0006591 | 0.0006591 |  |  |  |  |  |  | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 6.79e-17 A/um, SS 67.4 mV/dec, DIBL 46.4 mV/V | ungraded: the kit ships no leakage_power group for the cell, unresolved VPWR, no zero-gmin figure (a free node moved 13.3 mV) |
| isobufsrc_16 | A=0 SLEEP=1 | 0.1628 | 0.1628 |  |  |  |  |  |  | X63 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_16 | A=1 SLEEP=0 | 0.04273 | 0.04273 |  |  |  |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| isobufsrc_16 | A=1 SLEEP=1 | 0.2032 | 0.2032 |  |  |  |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted, ungraded: the kit ships no leakage_power group for the cell |
| inputiso0n_1 | A=0 SLEEP_B=1 | 0.01016 | 0.01016 |  |  |  |  |  |  | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0n_1 | A=1 SLEEP_B=0 | 0.01016 | 0.01016 |  |  |  |  |  |  | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0n_1 | A=1 SLEEP_B=1 | 0.3109 | 0.3109 |  |  |  |  |  |  | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0p_1 | A=0 SLEEP=0 | 0.01017 | 0.01017 |  |  |  |  |  |  | X7 sky130_fd_pr__pfet_01v8_hvt 1/0.18; Ioff 7e-21 A/um, SS 59.2 mV/dec, DIBL 51.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted, ungraded: the kit ships no leakage_power group for the cell |
| inputiso0p_1 | A=1 SLEEP=0 | 0.3109 | 0.3109 |  |  |  |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso0p_1 | A=1 SLEEP=1 | 0.1656 | 0.1656 |  |  |  |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1n_1 | A=0 SLEEP_B=0 | 0.1555 | 0.1555 |  |  |  |  |  |  | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1n_1 | A=0 SLEEP_B=1 | 0.1656 | 0.1656 |  |  |  |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1n_1 | A=1 SLEEP_B=0 | 0.1555 | 0.1555 |  |  |  |  |  |  | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |
| inputiso1n_1 | A=1 SLEEP_B=1 | 0.1556 | 0.1556 |  |  |  |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.18; Ioff 1.07e-20 A/um, SS 60.6 mV/dec, DIBL 22.1 mV/V | ungraded: the kit ships no leakage_power group for the cell |

No cell-state can be graded at this corner, so there is no kit median for any library, and none can be released on one.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 2 of 2 | 0 | 0 | none, the kit ships no positive leakage figure for any of its states | no, no cell-state can be graded: the kit ships no leakage_power group for either twin |
| section | 7 of 7 | 3 | 0 | none, the kit ships no positive leakage figure for any of its states | no, no cell-state can be graded: the kit ships no leakage_power group for any section twin |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | inputiso1p_1 | 0 |  |  |
| named | isobufsrc_4 | 0 |  |  |
| section | isobufsrc_1 | 0 |  |  |
| section | isobufsrc_2 | 0 |  | left out here: A=0 SLEEP=0 fails its screen |
| section | isobufsrc_8 | 0 |  |  |
| section | isobufsrc_16 | 0 |  |  |
| section | inputiso0n_1 | 0 |  | left out here: A=0 SLEEP_B=0 fails its screen |
| section | inputiso0p_1 | 0 |  | left out here: A=0 SLEEP=1 fails its screen |
| section | inputiso1n_1 | 0 |  |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| inputiso1p_1 | 0 0 0 0 |
| isobufsrc_4 | 0 0 0 0 |
| isobufsrc_1 | 0 0 0 0 |
| isobufsrc_2 | 0 0 0 0 |
| isobufsrc_8 | 0 0 0 0 |
| isobufsrc_16 | 0 0 0 0 |
| inputiso0n_1 | 0 0 0 0 |
| inputiso0p_1 | 0 0 0 0 |
| inputiso1n_1 | 0 0 0 0 |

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
| inputiso1p_1 | none | 0 |  | 0.08033 |
| isobufsrc_4 | none | 0 |  | 0.02558 |
| isobufsrc_1 | none | 0 |  | 0.08282 |
| isobufsrc_2 | none | 0 |  |  |
| isobufsrc_8 | none | 0 |  | 0.05117 |
| isobufsrc_16 | none | 0 |  | 0.1023 |
| inputiso0n_1 | none | 0 |  |  |
| inputiso0p_1 | none | 0 |  |  |
| inputiso1n_1 | none | 0 |  | 0.1580 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

None found.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| isobufsrc | A=0 SLEEP=0 | 1 | 0.01016 | 1 |  |  |
| isobufsrc | A=0 SLEEP=0 | 2 |  |  |  |  |
| isobufsrc | A=0 SLEEP=0 | 4 | 0.04070 | 4.01 |  |  |
| isobufsrc | A=0 SLEEP=0 | 8 | 0.0003418 | 0.0336 |  |  |
| isobufsrc | A=0 SLEEP=0 | 16 | 0.0006591 | 0.0649 |  |  |
| isobufsrc | A=0 SLEEP=1 | 1 | 0.01016 | 1 |  |  |
| isobufsrc | A=0 SLEEP=1 | 2 | 0.02032 | 2 |  |  |
| isobufsrc | A=0 SLEEP=1 | 4 | 0.04070 | 4.01 |  |  |
| isobufsrc | A=0 SLEEP=1 | 8 | 0.08139 | 8.01 |  |  |
| isobufsrc | A=0 SLEEP=1 | 16 | 0.1628 | 16 |  |  |
| isobufsrc | A=1 SLEEP=0 | 1 | 0.1555 | 1 |  |  |
| isobufsrc | A=1 SLEEP=0 | 2 | 0.1557 | 1 |  |  |
| isobufsrc | A=1 SLEEP=0 | 4 | 0.01068 | 0.0687 |  |  |
| isobufsrc | A=1 SLEEP=0 | 8 | 0.02137 | 0.137 |  |  |
| isobufsrc | A=1 SLEEP=0 | 16 | 0.04273 | 0.275 |  |  |
| isobufsrc | A=1 SLEEP=1 | 1 | 0.1554 | 1 |  |  |
| isobufsrc | A=1 SLEEP=1 | 2 | 0.1554 | 1 |  |  |
| isobufsrc | A=1 SLEEP=1 | 4 | 0.01026 | 0.066 |  |  |
| isobufsrc | A=1 SLEEP=1 | 8 | 0.1016 | 0.654 |  |  |
| isobufsrc | A=1 SLEEP=1 | 16 | 0.2032 | 1.31 |  |  |

Not monotonic in drive strength:

- isobufsrc A=0 SLEEP=0, ours: _8 (0.0003418 pW) under _4 (0.04070 pW).
- isobufsrc A=1 SLEEP=0, ours: _4 (0.01068 pW) under _2 (0.1557 pW).
- isobufsrc A=1 SLEEP=1, ours: _4 (0.01026 pW) under _2 (0.1554 pW).

## Twins in the other library

Each cell beside its twin of sky130_fd_sc_hd, state by state, both measured here from their own extracted layouts at ss_n40C_1v44, so a difference is a layout difference. Powers in pW. Where the two differ by more than a factor of 2, the last column says what sets their leaking devices apart.

| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin | differs in |
| --- | --- | --- | ---: | ---: | ---: | --- | --- | --- |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.01016 | 0.08792 | 0.116 | X3 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.0002109 | 0.0002305 | 0.915 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.1555 | 0.2035 | 0.764 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1p_1 | lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.1555 | 0.2035 | 0.764 | X1 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=0 | 0.04070 | 0.3517 | 0.116 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.04070 | 0.3517 | 0.116 | X1 pfet_01v8_hvt 1/0.18 | X4 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.01068 | 0.08844 | 0.121 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.01026 | 0.08845 | 0.116 | X5 pfet_01v8_hvt 1/0.18 | X14 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.01016 | 0.08792 | 0.116 | X5 pfet_01v8_hvt 1/0.18 | X0 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.01016 | 0.08792 | 0.116 | X5 pfet_01v8_hvt 1/0.18 | X0 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.1555 | 0.2036 | 0.764 | X2 pfet_01v8_hvt 0.42/0.18 | X1 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_1 | lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.1554 | 0.2036 | 0.764 | X2 pfet_01v8_hvt 0.42/0.18 | X1 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=0 |  | 0.1758 |  |  | X0 pfet_01v8_hvt 1/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.02032 | 0.1758 | 0.116 | X6 pfet_01v8_hvt 1/0.18 | X9 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.1557 | 0.2037 | 0.764 | X1 pfet_01v8_hvt 0.42/0.18 | X7 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_2 | lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.1554 | 0.2037 | 0.763 | X1 pfet_01v8_hvt 0.42/0.18 | X7 pfet_01v8_hvt 0.42/0.15 |  |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.0003418 | 0.001213 | 0.282 | X32 nfet_01v8 0.65/0.15 | X12 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 1 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=0 SLEEP=1 | 0.08139 | 0.7035 | 0.116 | X24 pfet_01v8_hvt 1/0.18 | X23 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.02137 | 0.1769 | 0.121 | X10 pfet_01v8_hvt 1/0.18 | X15 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_8 | lpflow_isobufsrc_8 | A=1 SLEEP=1 | 0.1016 | 0.8792 | 0.116 | X10 pfet_01v8_hvt 1/0.18 | X5 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.0006591 | 0.002349 | 0.281 | X3 nfet_01v8 0.65/0.15 | X37 pfet_01v8_hvt 1/0.15 | nfet_01v8 against pfet_01v8_hvt, W 0.65 against 1 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=0 SLEEP=1 | 0.1628 | 1.407 | 0.116 | X63 pfet_01v8_hvt 1/0.18 | X37 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=0 | 0.04273 | 0.3538 | 0.121 | X6 pfet_01v8_hvt 1/0.18 | X19 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| isobufsrc_16 | lpflow_isobufsrc_16 | A=1 SLEEP=1 | 0.2032 | 1.758 | 0.116 | X6 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.01016 | 0.08792 | 0.116 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.01016 | 0.08792 | 0.116 | X0 pfet_01v8_hvt 1/0.18 | X1 pfet_01v8_hvt 1/0.15 | L 0.18 against 0.15 um |
| inputiso0n_1 | lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.3109 | 0.4069 | 0.764 | X1 pfet_01v8_hvt 0.42/0.18 | X0 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=0 | 0.01017 |  |  | X7 pfet_01v8_hvt 1/0.18 |  |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.3109 | 0.4069 | 0.764 | X4 pfet_01v8_hvt 0.42/0.18 | X0 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso0p_1 | lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.1656 | 0.2913 | 0.568 | X6 pfet_01v8_hvt 0.42/0.18 | X5 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.1555 | 0.2035 | 0.764 | X7 pfet_01v8_hvt 0.42/0.18 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.1656 | 0.2914 | 0.568 | X2 pfet_01v8_hvt 0.42/0.18 | X6 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.1555 | 0.2035 | 0.764 | X7 pfet_01v8_hvt 0.42/0.18 | X4 pfet_01v8_hvt 0.42/0.15 |  |
| inputiso1n_1 | lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.1556 | 0.2037 | 0.764 | X2 pfet_01v8_hvt 0.42/0.18 | X6 pfet_01v8_hvt 0.42/0.15 |  |

The other cells of sky130_fd_sc_hd have no twin here: lpflow_clkinvkapwr_2, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12, lpflow_bleeder_1 (no such macro in sky130_fd_sc_hdll_merged.lef).

The largest difference is isobufsrc_8 A=1 SLEEP=1, 0.116 times its twin (leaking device X10 pfet_01v8_hvt 1/0.18 here, X5 pfet_01v8_hvt 1/0.15 in the twin).
