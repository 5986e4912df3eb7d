# Leakage findings at ff_100C_1v95

Run: `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-20 01:24 UTC`

We grade the state leakage measured in ngspice (build/states/ff_100C_1v95.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | shipped | error (%) | digit | leaking device (W/L um) | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 101.4 | 0 | 101.4 |  | 1771 | -94.3 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15 |  |
| lpflow_clkinvkapwr_2 | A=1 | 1431 | 0 | 1431 |  | 16890 | -91.5 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 |  |  | 12760 | -84.5 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 |  |  | 1269 | -85.5 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 |  |  | 25210 | -95.7 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 |  |  | 20660 | -92.3 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15 |  |

Kit median: 91.9% over 6 graded states, over the 50% limit.

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 1 |
| lpflow_isobufsrc_4 | 1 1 1 1 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| lpflow_clkinvkapwr_2 | none | none |
| lpflow_isobufsrc_4 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass.

| cell | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | 9331 | 9331 | 766.3 |
| lpflow_isobufsrc_4 | 14970 | 14970 | 1210 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1431 | 100.0 | none |

## Plain netlist study

The same states measured on the kit's plain SPICE, which gives no drain and source areas, graded against the same shipped values. The written library never uses it.

| cell | state | extracted | plain | plain / extracted | plain error (%) | digit |
| --- | --- | ---: | ---: | ---: | ---: | :---: |
| lpflow_clkinvkapwr_2 | A=0 | 101.4 | 100.0 | 0.986 | -94.4 | 1 |
| lpflow_clkinvkapwr_2 | A=1 | 1431 | 1427 | 0.997 | -91.6 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1977 | 0.998 | -84.5 | 1 |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 170.8 | 0.927 | -86.5 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1077 | 0.991 | -95.7 | 1 |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1573 | 0.99 | -92.4 | 1 |

Kit median of the plain netlist: 92.0% (extracted: 91.9%).
