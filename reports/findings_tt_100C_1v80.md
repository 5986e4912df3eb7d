# Leakage findings at tt_100C_1v80

Run: `python -m utdrip.compare --corner tt_100C_1v80, 2026-12-21 13:23 UTC`

We grade the state leakage measured in ngspice (build/states/tt_100C_1v80.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 12.33 | 0 | 12.33 |  |  | 24.73 | -50.1 | 2 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.29e-12 A/um, SS 106.4 mV/dec, DIBL 55.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 42.84 | 0 | 42.84 |  |  | 2638 | -98.4 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 71.34 | 71.34 |  |  |  | 1891 | -96.2 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 41.69 | 41.69 |  |  |  | 281.3 | -85.2 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 144.0 | 144.0 |  |  |  | 2339 | -93.8 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 60.18 | 60.18 |  |  |  | 3450 | -98.3 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 28.52 | 28.52 |  |  |  | 1363 | -97.9 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 22.95 | 22.95 |  |  |  | 340.4 | -93.3 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 26.28 | 26.28 |  |  |  | 593.8 | -95.6 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 24.50 | 24.50 |  |  |  | 117.8 | -79.2 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 311.2 | 71.34 | 239.8 |  |  | 6759 | -95.4 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 281.5 | 41.69 | 239.8 |  |  | 5150 | -94.5 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 296.5 | 144.0 | 152.4 |  |  | 4416 | -93.3 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 300.0 | 60.18 | 239.8 |  |  | 8319 | -96.4 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 62.06 | 62.06 |  |  |  | 3008 | -97.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 67.32 | 67.32 |  |  |  | 1291 | -94.8 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 60.98 | 60.98 |  |  |  | 3002 | -98.0 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 67.77 | 67.77 |  |  |  | 3030 | -97.8 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 66.07 | 66.07 |  |  |  | 1090 | -93.9 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 71.13 | 71.13 |  |  |  | 1282 | -94.5 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 120.3 | 113.0 |  | 7.241 |  | 391.4 | -69.3 | 2 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 129.1 | 113.1 |  | 15.98 |  | 2483 | -94.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 120.3 | 113.0 |  |  | 7.241 | 391.4 | -69.3 | 2 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 129.1 | 113.1 |  |  | 15.98 | 2483 | -94.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 131.9 | 124.6 |  |  | 7.241 | 1859 | -92.9 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 144.1 | 128.1 |  |  | 15.98 | 2513 | -94.3 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 158.8 | 151.5 |  |  | 7.241 | 2471 | -93.6 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 176.1 | 160.2 |  |  | 15.98 | 2581 | -93.2 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 131.9 | 124.6 |  | 7.241 |  | 1859 | -92.9 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 144.1 | 128.1 |  | 15.98 |  | 2513 | -94.3 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 158.8 | 151.5 |  | 7.241 |  | 2471 | -93.6 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 176.1 | 160.2 |  | 15.98 |  | 2581 | -93.2 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 158.8 | 151.5 |  | 7.241 |  | 2470 | -93.6 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 176.1 | 160.2 |  | 15.98 |  | 2580 | -93.2 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 23.14 | 23.14 |  |  |  | 1186 | -98.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 14.93 | 14.93 |  |  |  | 162.4 | -90.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 40.79 | 40.79 |  |  |  | 620.6 | -93.4 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 20.83 | 20.83 |  |  |  | 1284 | -98.4 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 34.07 | 34.07 |  |  |  | 1471 | -97.7 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 20.30 | 20.30 |  |  |  | 216.6 | -90.6 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 72.81 | 72.81 |  |  |  | 1216 | -94.0 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 33.31 | 33.31 |  |  |  | 2136 | -98.4 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 115.4 | 115.4 |  |  |  | 2055 | -94.4 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 77.62 | 77.62 |  |  |  | 438.9 | -82.3 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 283.0 | 283.0 |  |  |  | 2950 | -90.4 | 1 | X35 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 134.3 | 134.3 |  |  |  | 5201 | -97.4 | 1 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 225.8 | 225.8 |  |  |  | 3359 | -93.3 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 152.6 | 152.6 |  |  |  | 738.2 | -79.3 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 566.1 | 566.1 |  |  |  | 4061 | -86.1 | 1 | X43 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 268.6 | 268.6 |  |  |  | 7417 | -96.4 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 19.93 | 19.93 |  |  |  | 994.1 | -98.0 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 24.10 | 24.10 |  |  |  | 1004 | -97.6 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 24.09 | 24.09 |  |  |  | 1005 | -97.6 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 32.50 | 32.50 |  |  |  | 888.1 | -96.3 | 1 | X4 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 30.22 | 30.22 |  |  |  | 1617 | -98.1 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 27.67 | 27.67 |  |  |  | 2113 | -98.7 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 39.68 | 39.68 |  |  |  | 619.5 | -93.6 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 31.91 | 31.91 |  |  |  | 2123 | -98.5 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 33.56 | 33.56 |  |  |  | 617.7 | -94.6 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 37.09 | 37.09 |  |  |  | 2687 | -98.6 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 31.77 | 31.77 |  |  |  | 136.5 | -76.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 31.86 | 31.86 |  |  |  | 1412 | -97.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.3e-11 A/um, SS 110.9 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 7.218 | 0 | 7.218 |  |  | 10.99 | -34.3 | 3 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.29e-12 A/um, SS 106.4 mV/dec, DIBL 55.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 27.10 | 0 | 27.10 |  |  | 1558 | -98.3 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 6.86e-12 A/um, SS 97.2 mV/dec, DIBL 50.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 24.66 | 0 | 24.66 |  |  | 66.91 | -63.1 | 2 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.29e-12 A/um, SS 106.4 mV/dec, DIBL 55.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 80.69 | 0 | 80.69 |  |  | 3011 | -97.3 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 49.31 | 0 | 49.31 |  |  | 148.3 | -66.7 | 2 | X19 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.29e-12 A/um, SS 106.4 mV/dec, DIBL 55.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 161.1 | 0 | 161.1 |  |  | 4799 | -96.6 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 99.35 | 0 | 99.35 |  |  | 333.6 | -70.2 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.29e-12 A/um, SS 106.4 mV/dec, DIBL 55.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 323.4 | 0 | 323.4 |  |  | 7352 | -95.6 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 27.53 | 0 | 27.53 |  |  | 150.6 | -81.7 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 7.29e-12 A/um, SS 97.2 mV/dec, DIBL 49.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 27.53 | 0 | 27.53 |  |  | 150.6 | -81.7 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 7.29e-12 A/um, SS 97.2 mV/dec, DIBL 49.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 34.10 | 0 | 34.10 |  |  | 1641 | -97.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 28.22 | 0 | 28.22 |  |  | 1029 | -97.3 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 61.03 | 0 | 61.03 |  |  | 2111 | -97.1 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 40.60 | 0 | 40.60 |  |  | 941.1 | -95.7 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 119.9 | 0 | 119.9 |  |  | 3120 | -96.2 | 1 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 76.21 | 0 | 76.21 |  |  | 1355 | -94.4 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 239.8 | 0 | 239.8 |  |  | 4869 | -95.1 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 152.4 | 0 | 152.4 |  |  | 2078 | -92.7 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.66e-12 A/um, SS 97.2 mV/dec, DIBL 52.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.772 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 6.06e-12 A/um, SS 108.6 mV/dec, DIBL 11.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.862 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 6e-12 A/um, SS 108.2 mV/dec, DIBL 13.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 4.043 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 6.97e-12 A/um, SS 112.0 mV/dec, DIBL 14.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 4.223 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 4.32e-12 A/um, SS 109.5 mV/dec, DIBL 12.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 4.584 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 2.44e-12 A/um, SS 107.8 mV/dec, DIBL 9.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 2.679 | 2.679 |  |  |  | 4.329 | -38.1 | 3 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 1.13e-11 A/um, SS 103.7 mV/dec, DIBL 54.5 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 82830000 | 82830000 |  |  |  | 89960000 | -7.9 | 5 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 1.13e-11 A/um, SS 103.7 mV/dec, DIBL 54.5 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 94.6%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 94.8% | no, kit median 94.8% over the 50% limit |
| section | 28 of 28 | 0 | 65 | 94.4% | no, kit median 94.4% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 74.3% |  |
| named | lpflow_isobufsrc_4 | 4 | 95.0% |  |
| named | lpflow_inputiso1p_1 | 4 | 94.4% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 95.0% |  |
| named | lpflow_inputisolatch_1 | 6 | 96.3% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 82.0% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 82.0% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 93.6% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 93.4% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 93.6% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 93.4% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 93.4% |  |
| section | lpflow_isobufsrc_1 | 4 | 95.7% |  |
| section | lpflow_isobufsrc_2 | 4 | 95.8% |  |
| section | lpflow_isobufsrc_8 | 4 | 92.4% |  |
| section | lpflow_isobufsrc_16 | 4 | 89.7% |  |
| section | lpflow_inputiso0n_1 | 4 | 97.6% |  |
| section | lpflow_inputiso0p_1 | 4 | 98.3% |  |
| section | lpflow_inputiso1n_1 | 4 | 96.2% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 66.3% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 80.2% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 81.7% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 82.9% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 81.7% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 97.6% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 96.4% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 95.3% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 93.9% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 23.0% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 2 1 |
| lpflow_isobufsrc_4 | 1 1 1 1 |
| lpflow_inputiso1p_1 | 1 1 1 1 |
| lpflow_isobufsrckapwr_16 | 1 1 1 1 |
| lpflow_inputisolatch_1 | 1 1 1 1 1 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 1 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 1 1 |
| lpflow_lsbuf_lh_isowell_tap_2 | 1 1 |
| lpflow_lsbuf_lh_isowell_tap_4 | 1 1 |
| lpflow_lsbuf_lh_isowell_4 | 1 1 |
| lpflow_isobufsrc_1 | 1 1 1 1 |
| lpflow_isobufsrc_2 | 1 1 1 1 |
| lpflow_isobufsrc_8 | 1 1 1 1 |
| lpflow_isobufsrc_16 | 1 1 1 1 |
| lpflow_inputiso0n_1 | 1 1 1 1 |
| lpflow_inputiso0p_1 | 1 1 1 1 |
| lpflow_inputiso1n_1 | 1 1 1 1 |
| lpflow_clkinvkapwr_1 | 3 1 |
| lpflow_clkinvkapwr_4 | 2 1 |
| lpflow_clkinvkapwr_8 | 2 1 |
| lpflow_clkinvkapwr_16 | 1 1 |
| lpflow_clkbufkapwr_1 | 1 1 |
| lpflow_clkbufkapwr_2 | 1 1 |
| lpflow_clkbufkapwr_4 | 1 1 |
| lpflow_clkbufkapwr_8 | 1 1 |
| lpflow_clkbufkapwr_16 | 1 1 |
| lpflow_decapkapwr_3 | 1 |
| lpflow_decapkapwr_4 | 1 |
| lpflow_decapkapwr_6 | 1 |
| lpflow_decapkapwr_8 | 1 |
| lpflow_decapkapwr_12 | 1 |
| lpflow_bleeder_1 | 3 5 |

## Coverage of the shipped when

| cell | uncovered states | overlapping states |
| --- | --- | --- |
| lpflow_clkinvkapwr_2 | none | none |
| lpflow_isobufsrc_4 | none | none |
| lpflow_inputiso1p_1 | none | none |
| lpflow_isobufsrckapwr_16 | none | none |
| lpflow_inputisolatch_1 | none | none |
| lpflow_lsbuf_lh_isowell_tap_1 | none | none |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | none | none |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | none | none |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | none | none |
| lpflow_lsbuf_lh_isowell_tap_2 | none | none |
| lpflow_lsbuf_lh_isowell_tap_4 | none | none |
| lpflow_lsbuf_lh_isowell_4 | none | none |
| lpflow_isobufsrc_1 | none | none |
| lpflow_isobufsrc_2 | none | none |
| lpflow_isobufsrc_8 | none | none |
| lpflow_isobufsrc_16 | none | none |
| lpflow_inputiso0n_1 | none | none |
| lpflow_inputiso0p_1 | none | none |
| lpflow_inputiso1n_1 | none | none |
| lpflow_clkinvkapwr_1 | none | none |
| lpflow_clkinvkapwr_4 | none | none |
| lpflow_clkinvkapwr_8 | none | none |
| lpflow_clkinvkapwr_16 | none | none |
| lpflow_clkbufkapwr_1 | none | none |
| lpflow_clkbufkapwr_2 | none | none |
| lpflow_clkbufkapwr_4 | none | none |
| lpflow_clkbufkapwr_8 | none | none |
| lpflow_clkbufkapwr_16 | none | none |
| lpflow_decapkapwr_3 | none | none |
| lpflow_decapkapwr_4 | none | none |
| lpflow_decapkapwr_6 | none | none |
| lpflow_decapkapwr_8 | none | none |
| lpflow_decapkapwr_12 | none | none |
| lpflow_bleeder_1 | none | none |

## Cell leakage

The measured mean is left blank for a cell with a state that did not pass. The second column counts the cell's shipped leakage_power groups and, of them, the ones with a positive value.

| cell | shipped leakage_power groups | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |
| --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | 2, 2 positive | 1331 | 1331 | 27.58 |
| lpflow_isobufsrc_4 | 4, 4 positive | 1990 | 1990 | 79.31 |
| lpflow_inputiso1p_1 | 4, 4 positive | 603.9 | 603.9 | 25.56 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 6161 | 6161 | 297.3 |
| lpflow_inputisolatch_1 | 6, 6 positive | 2117 | 2117 | 65.89 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 1437 | 1437 | 124.7 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 1437 | 1437 | 124.7 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 2186 | 2186 | 138.0 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 2526 | 2526 | 167.5 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 2186 | 2186 | 138.0 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 2526 | 2526 | 167.5 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 2525 | 2525 | 167.5 |
| lpflow_isobufsrc_1 | 4, 4 positive | 813.1 | 813.1 | 24.92 |
| lpflow_isobufsrc_2 | 4, 4 positive | 1260 | 1260 | 40.12 |
| lpflow_isobufsrc_8 | 4, 4 positive | 2661 | 2661 | 152.6 |
| lpflow_isobufsrc_16 | 4, 4 positive | 3894 | 3894 | 303.3 |
| lpflow_inputiso0n_1 | 4, 4 positive | 973.0 | 973.0 | 25.16 |
| lpflow_inputiso0p_1 | 4, 4 positive | 1618 | 1618 | 32.37 |
| lpflow_inputiso1n_1 | 4, 4 positive | 1213 | 1213 | 33.57 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 784.5 | 784.5 | 17.16 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 1539 | 1539 | 52.67 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 2474 | 2474 | 105.2 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 3843 | 3843 | 211.4 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 150.6 | 150.6 | 27.53 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 1335 | 1335 | 31.16 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 1526 | 1526 | 50.81 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 2238 | 2238 | 98.06 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 3473 | 3473 | 196.1 |
| lpflow_decapkapwr_3 | none | 3.772 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.862 |  | 0 |
| lpflow_decapkapwr_6 | none | 4.043 |  | 0 |
| lpflow_decapkapwr_8 | none | 4.223 |  | 0 |
| lpflow_decapkapwr_12 | none | 4.584 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 44980000 | 44980000 | 41420000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 12.33 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 42.84 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 239.8 | 77.1 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 239.8 | 85.2 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 152.4 | 51.4 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 239.8 | 79.9 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 7.218 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 27.10 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 24.66 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 80.69 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 49.31 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 161.1 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 99.35 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 323.4 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 27.53 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 27.53 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 34.10 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 28.22 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 61.03 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 40.60 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 119.9 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 76.21 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 239.8 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 152.4 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at tt and 1.8 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1859 | 131.9 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 2513 | 144.1 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2471 | 158.8 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 2581 | 176.1 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1859 | 131.9 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 2513 | 144.1 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2471 | 158.8 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 2581 | 176.1 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2470 | 158.8 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 2580 | 176.1 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1471 | 34.07 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 216.6 | 20.3 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 1216 | 72.81 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 2136 | 33.31 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 2055 | 115.4 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 438.9 | 77.62 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 2950 | 283 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 5201 | 134.3 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 3359 | 225.8 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 738.2 | 152.6 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 4061 | 566.1 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 7417 | 268.6 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 994.1 | 19.93 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 1004 | 24.1 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 1005 | 24.09 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 888.1 | 32.5 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 1617 | 30.22 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 2113 | 27.67 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 619.5 | 39.68 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 2123 | 31.91 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 617.7 | 33.56 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 2687 | 37.09 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 136.5 | 31.77 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 1412 | 31.86 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 10.99 | 7.218 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 1558 | 27.1 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 66.91 | 24.66 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 3011 | 80.69 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 148.3 | 49.31 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 4799 | 161.1 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 333.6 | 99.35 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 7352 | 323.4 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 1641 | 34.1 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 1029 | 28.22 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 2111 | 61.03 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 941.1 | 40.6 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 3120 | 119.9 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 1355 | 76.21 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 4869 | 239.8 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 2078 | 152.4 | | not swept, not in the study sample |
| lpflow_decapkapwr_3 | always | 3.772 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 3.862 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 4.043 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 4.223 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 4.584 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 24.73 | 12.33 | 113.5 |  |
| lpflow_clkinvkapwr_2 | A=1 | 2638 | 42.84 | 166.5 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1891 | 71.34 | 154.9 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 281.3 | 41.69 | 134.5 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 2339 | 144 | 158.4 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 3450 | 60.18 | 160.9 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 1363 | 28.52 | 165.6 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 340.4 | 22.95 | 148.4 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 593.8 | 26.28 | 160.2 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 117.8 | 24.5 | 131.4 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 6759 | 311.2 | 150.3 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5150 | 281.5 | 147.6 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 4416 | 296.5 | 152.0 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 8319 | 300 | 152.9 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 3008 | 62.06 |  | no accepted step at -25 C (not converged: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more; settle_low: stored level lost: Q at 1.8 V, expected 0 V; settle_high: stored level lost: Q at 1.8 V, expected 0 V) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1291 | 67.32 | 154.3 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 3002 | 60.98 | 163.2 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 3030 | 67.77 | 163.1 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1090 | 66.07 | 151.5 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1282 | 71.13 | 152.0 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 391.4 | 120.3 | 122.3 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 2483 | 129.1 | 154.3 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 391.4 | 120.3 | 122.3 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 2483 | 129.1 | 154.3 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 1186 | 23.14 | 164.1 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 162.4 | 14.93 | 139.2 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 620.6 | 40.79 | 157.4 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 1284 | 20.83 | 164.8 |  |
| lpflow_clkbufkapwr_1 | A=0 | 150.6 | 27.53 | 128.3 |  |
| lpflow_clkbufkapwr_1 | A=1 | 150.6 | 27.53 | 128.3 |  |
| lpflow_bleeder_1 | SHORT=0 | 4.329 | 2.679 | 106.3 |  |
| lpflow_bleeder_1 | SHORT=1 | 8.996e+07 | 8.283e+07 | 51.0 |  |

55 graded states of cells outside the study sample were not swept and are left out of the figures below.
31 of 32 states meet their shipped value, at a median of 152.0 C against the corner's 100 C, spread from 51.0 to 166.5 C (quartiles 131.4 and 160.2 C).
Every state taken at 152.0 C would give a kit median of 43.7% over 32 states, against 94.6% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.744 | A inverted | 1.284 | -0.541 | 0.378 | no |  |
| lpflow_isobufsrc_4 | 0.274 | SLEEP inverted | 0.139 | 0.135 | 0.306 | no |  |
| lpflow_inputiso1p_1 | 0.254 | A from SLEEP, SLEEP from A | 0.284 | -0.029 | 0.094 | no |  |
| lpflow_isobufsrckapwr_16 | 0.082 | A from SLEEP, SLEEP from A | 0.071 | 0.011 | 0.044 | no |  |
| lpflow_inputisolatch_1 | 0.215 | D from Q, Q from D | 0.215 | 0.000 | 0.003 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.386 | A inverted | 0.417 | -0.031 | 0.031 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.386 | A inverted | 0.417 | -0.031 | 0.031 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.046 | A inverted | 0.085 | -0.038 | 0.038 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.013 | A inverted | 0.032 | -0.019 | 0.045 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.046 | A inverted | 0.085 | -0.038 | 0.038 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.013 | A inverted | 0.032 | -0.019 | 0.045 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.013 | A inverted | 0.032 | -0.019 | 0.045 | no |  |
| lpflow_isobufsrc_1 | 0.304 | A from SLEEP, SLEEP from A | 0.086 | 0.218 | 0.253 | no |  |
| lpflow_isobufsrc_2 | 0.292 | A from SLEEP, SLEEP from A | 0.086 | 0.206 | 0.289 | no |  |
| lpflow_isobufsrc_8 | 0.249 | SLEEP inverted | 0.079 | 0.170 | 0.281 | no |  |
| lpflow_isobufsrc_16 | 0.244 | SLEEP inverted | 0.113 | 0.131 | 0.285 | no |  |
| lpflow_inputiso0n_1 | 0.039 | A from SLEEP_B, SLEEP_B from A | 0.039 | 0.000 | 0.130 | no |  |
| lpflow_inputiso0p_1 | 0.077 | A from SLEEP, SLEEP from A | 0.048 | 0.029 | 0.157 | no |  |
| lpflow_inputiso1n_1 | 0.298 | A inverted | 0.319 | -0.021 | 0.067 | no |  |
| lpflow_clkinvkapwr_1 | 0.788 | A inverted | 1.363 | -0.575 | 0.344 | no |  |
| lpflow_clkinvkapwr_4 | 0.569 | A inverted | 1.084 | -0.515 | 0.404 | no |  |
| lpflow_clkinvkapwr_8 | 0.498 | A inverted | 1.012 | -0.514 | 0.404 | no |  |
| lpflow_clkinvkapwr_16 | 0.415 | A inverted | 0.928 | -0.513 | 0.406 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | -0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.060 | A inverted | 0.142 | -0.082 | 0.082 | no |  |
| lpflow_clkbufkapwr_4 | 0.087 | A inverted | 0.264 | -0.177 | 0.177 | no |  |
| lpflow_clkbufkapwr_8 | 0.083 | A inverted | 0.279 | -0.197 | 0.197 | no |  |
| lpflow_clkbufkapwr_16 | 0.086 | A inverted | 0.283 | -0.197 | 0.197 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.086 | SHORT inverted | 7.404 | -7.318 | 0.000 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 120.3 | 120.3 | 7.241 | 7.241 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 129.1 | 129.1 | 15.98 | 15.98 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 131.9 | 131.9 | 7.241 | 7.241 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 144.1 | 144.1 | 15.98 | 15.98 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 158.8 | 158.8 | 7.241 | 7.241 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 176.1 | 176.1 | 15.98 | 15.98 | 0 | yes |

## Kit netlists against the layout

Nets of the kit's plain SPICE that the extracted layout does not have, cell by cell. The extraction takes its net names from the schematic it is matched against, so a net listed here is one the layout joins to another.

| cell | kit nets not in the layout |
| --- | --- |
| lpflow_lsbuf_lh_isowell_4 | a_424_82 |

lsbuf_lh_isowell_4 is a double-height cell whose two VGND rails are joined only by the block's grid. The kit's SPICE names the lower rail a_424_82#, a net that reaches no port, so the output stage's n-channel sources float and, simulated as shipped, X does not reach its levels. We extract the layout with the rails joined (`joined = ["VGND"]`) against a schematic in which that net is VGND, generated by schematics/join_vgnd.py.

## Cells with no logic

A cell with no input has one state. Its devices are MOS capacitors with every terminal on a rail, so each junction sits at zero bias and, with gate tunnelling off in these models (igcmod = igbmod = 0), nothing gives them a DC path: a share that stays under the resolve floor at both gmin values is written as 0. Our models can't produce the gate leakage of a real MOS capacitor, so a figure shipped for it is graded at -100%. The last column is what the shipped figure adds to a block's standby power for every 1000 sites of that decap. Powers in pW.

| cell | sites | devices (W/L um) | gate area (um²) | utdrip | no DC path on | shipped cell_leakage_power | error (%) | shipped per 1000 sites (nW) |
| --- | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: |
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 3.772 | -100.0 | 1.26 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.862 | -100.0 | 0.966 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 4.043 | -100.0 | 0.674 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 4.223 | -100.0 | 0.528 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 4.584 | -100.0 | 0.382 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 2.679 | 4.329 | -38.1 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 82830000 | 89960000 | -7.9 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 44980000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 12.33 | 42.84 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 152.4 | 239.8 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 41.69 | 144.0 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 7.218 | 27.10 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 24.66 | 80.69 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 49.31 | 161.1 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 99.35 | 323.4 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 27.53 | 27.53 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 28.22 | 34.10 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 40.60 | 61.03 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 76.21 | 119.9 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 152.4 | 239.8 |
| lpflow_clkbufkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_3 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/0.59 | 1 | 0 | 0 |
| lpflow_decapkapwr_3 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_4 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/1.05 | 1 | 0 | 0 |
| lpflow_decapkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_6 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/1.97 | 1 | 0 | 0 |
| lpflow_decapkapwr_6 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_8 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/2.89 | 1 | 0 | 0 |
| lpflow_decapkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_12 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/4.73 | 1 | 0 | 0 |
| lpflow_decapkapwr_12 | VPWR | primary_power | none | 0 | 0 | 0 |

VPWR reaches no device of lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12: it carries wiring capacitance only, and its share is 0 in every state.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 1 | 7.218 | 1 | 10.99 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 12.33 | 1.71 | 24.73 | 2.25 |
| lpflow_clkinvkapwr | A=0 | 4 | 24.66 | 3.42 | 66.91 | 6.09 |
| lpflow_clkinvkapwr | A=0 | 8 | 49.31 | 6.83 | 148.3 | 13.5 |
| lpflow_clkinvkapwr | A=0 | 16 | 99.35 | 13.8 | 333.6 | 30.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 27.10 | 1 | 1558 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 42.84 | 1.58 | 2638 | 1.69 |
| lpflow_clkinvkapwr | A=1 | 4 | 80.69 | 2.98 | 3011 | 1.93 |
| lpflow_clkinvkapwr | A=1 | 8 | 161.1 | 5.95 | 4799 | 3.08 |
| lpflow_clkinvkapwr | A=1 | 16 | 323.4 | 11.9 | 7352 | 4.72 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 23.14 | 1 | 1186 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 34.07 | 1.47 | 1471 | 1.24 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 71.34 | 3.08 | 1891 | 1.59 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 115.4 | 4.99 | 2055 | 1.73 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 225.8 | 9.76 | 3359 | 2.83 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 14.93 | 1 | 162.4 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 20.30 | 1.36 | 216.6 | 1.33 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 41.69 | 2.79 | 281.3 | 1.73 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 77.62 | 5.2 | 438.9 | 2.7 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 152.6 | 10.2 | 738.2 | 4.55 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 40.79 | 1 | 620.6 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 72.81 | 1.79 | 1216 | 1.96 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 144.0 | 3.53 | 2339 | 3.77 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 283.0 | 6.94 | 2950 | 4.75 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 566.1 | 13.9 | 4061 | 6.54 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 20.83 | 1 | 1284 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 33.31 | 1.6 | 2136 | 1.66 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 60.18 | 2.89 | 3450 | 2.69 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 134.3 | 6.45 | 5201 | 4.05 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 268.6 | 12.9 | 7417 | 5.78 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 120.3 | 1 | 391.4 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 131.9 | 1.1 | 1859 | 4.75 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 158.8 | 1.32 | 2471 | 6.31 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 129.1 | 1 | 2483 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 144.1 | 1.12 | 2513 | 1.01 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 176.1 | 1.36 | 2581 | 1.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 120.3 | 1 | 391.4 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 131.9 | 1.1 | 1859 | 4.75 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 158.8 | 1.32 | 2471 | 6.31 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 129.1 | 1 | 2483 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 144.1 | 1.12 | 2513 | 1.01 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 176.1 | 1.36 | 2581 | 1.04 |
| lpflow_clkbufkapwr | A=0 | 1 | 27.53 | 1 | 150.6 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 34.10 | 1.24 | 1641 | 10.9 |
| lpflow_clkbufkapwr | A=0 | 4 | 61.03 | 2.22 | 2111 | 14 |
| lpflow_clkbufkapwr | A=0 | 8 | 119.9 | 4.35 | 3120 | 20.7 |
| lpflow_clkbufkapwr | A=0 | 16 | 239.8 | 8.71 | 4869 | 32.3 |
| lpflow_clkbufkapwr | A=1 | 1 | 27.53 | 1 | 150.6 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 28.22 | 1.02 | 1029 | 6.83 |
| lpflow_clkbufkapwr | A=1 | 4 | 40.60 | 1.47 | 941.1 | 6.25 |
| lpflow_clkbufkapwr | A=1 | 8 | 76.21 | 2.77 | 1355 | 9 |
| lpflow_clkbufkapwr | A=1 | 16 | 152.4 | 5.54 | 2078 | 13.8 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.772 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.862 | 1.02 |
| lpflow_decapkapwr | always | 6 | 0 |  | 4.043 | 1.07 |
| lpflow_decapkapwr | always | 8 | 0 |  | 4.223 | 1.12 |
| lpflow_decapkapwr | always | 12 | 0 |  | 4.584 | 1.22 |

Not monotonic in drive strength:

- lpflow_clkbufkapwr A=1, shipped: _4 (941.1 pW) under _2 (1029 pW).

The largest departure from the kit's scaling is lpflow_clkbufkapwr A=0 at _2: 1.24 times the weakest drive here against 10.9 shipped (0.94 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 16 | 11.9 | 4.72 | 0.40 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 9.76 | 2.83 | 0.54 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 1.32 | 6.31 | 0.68 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 1.32 | 6.31 | 0.68 |
| lpflow_clkbufkapwr | A=0 | 2 | 1.24 | 10.9 | 0.94 |
