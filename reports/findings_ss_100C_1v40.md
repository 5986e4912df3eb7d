# Leakage findings at ss_100C_1v40

Run: `python -m utdrip.compare --corner ss_100C_1v40, 2026-12-21 13:24 UTC`

We grade the state leakage measured in ngspice (build/states/ss_100C_1v40.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.235 | 0 | 1.235 |  |  | 750.2 | -99.8 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 5.087 | 0 | 5.087 |  |  | 5492 | -99.9 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 9.280 | 9.280 |  |  |  | 4037 | -99.8 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 8.732 | 8.732 |  |  |  | 638.1 | -98.6 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 34.07 | 34.07 |  |  |  | 9623 | -99.6 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 13.92 | 13.92 |  |  |  | 7126 | -99.8 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 4.422 | 4.422 |  |  |  | 3758 | -99.9 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 7.242 | 7.242 |  |  |  | 1616 | -99.6 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 6.732 | 6.732 |  |  |  | 2766 | -99.8 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 6.720 | 6.720 |  |  |  | 642.3 | -99.0 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 28.54 | 9.280 | 19.26 |  |  | 15610 | -99.8 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 27.99 | 8.732 | 19.26 |  |  | 12210 | -99.8 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 48.14 | 34.07 | 14.07 |  |  | 23660 | -99.8 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 33.18 | 13.92 | 19.26 |  |  | 18700 | -99.8 | 1 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 12.31 | 12.31 |  |  |  | 8592 | -99.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 15.87 | 15.87 |  |  |  | 6705 | -99.8 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 12.35 | 12.35 |  |  |  | 8605 | -99.9 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 12.42 | 12.42 |  |  |  | 9042 | -99.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 15.86 | 15.86 |  |  |  | 5647 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 16.46 | 16.46 |  |  |  | 5984 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 27.53 | 26.08 |  | 1.455 |  | 7779 | -99.6 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 29.17 | 26.15 |  | 3.020 |  | 12230 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 27.53 | 26.08 |  |  | 1.455 | 7779 | -99.6 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 29.17 | 26.15 |  |  | 3.020 | 12230 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 27.22 | 25.77 |  |  | 1.455 | 8454 | -99.7 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 32.23 | 29.21 |  |  | 3.020 | 12870 | -99.7 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 29.32 | 27.87 |  |  | 1.455 | 9492 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 40.04 | 37.02 |  |  | 3.020 | 14280 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 27.22 | 25.77 |  | 1.455 |  | 8454 | -99.7 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 32.23 | 29.21 |  | 3.020 |  | 12870 | -99.7 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 29.32 | 27.87 |  | 1.455 |  | 9492 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 40.04 | 37.02 |  | 3.020 |  | 14280 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 29.32 | 27.87 |  | 1.455 |  | 9491 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 40.04 | 37.02 |  | 3.020 |  | 14280 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 4.410 | 4.410 |  |  |  | 2891 | -99.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 4.173 | 4.173 |  |  |  | 608.1 | -99.3 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 9.445 | 9.445 |  |  |  | 3302 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 5.164 | 5.164 |  |  |  | 3787 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 3.504 | 3.504 |  |  |  | 3289 | -99.9 | 1 | X8 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 3.300 | 3.300 |  |  |  | 556.7 | -99.4 | 1 | X8 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 17.21 | 17.21 |  |  |  | 6835 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 9.068 | 9.068 |  |  |  | 6717 | -99.9 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 25.58 | 25.58 |  |  |  | 4729 | -99.5 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 14.70 | 14.70 |  |  |  | 1615 | -99.1 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 64.20 | 64.20 |  |  |  | 16910 | -99.6 | 1 | X35 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 10.34 | 10.34 |  |  |  | 10570 | -99.9 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 47.22 | 47.22 |  |  |  | 8320 | -99.4 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 29.08 | 29.08 |  |  |  | 3370 | -99.1 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 128.4 | 128.4 |  |  |  | 31050 | -99.6 | 1 | X43 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 20.67 | 20.67 |  |  |  | 14610 | -99.9 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 5.141 | 5.141 |  |  |  | 2116 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 5.156 | 5.156 |  |  |  | 2492 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 6.100 | 6.100 |  |  |  | 2455 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 6.424 | 6.424 |  |  |  | 3972 | -99.8 | 1 | X4 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 6.683 | 6.683 |  |  |  | 4108 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 6.071 | 6.071 |  |  |  | 5644 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 7.832 | 7.832 |  |  |  | 3046 | -99.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 6.088 | 6.088 |  |  |  | 6006 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 8.215 | 8.215 |  |  |  | 3252 | -99.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 5.943 | 5.943 |  |  |  | 9123 | -99.9 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 8.203 | 8.203 |  |  |  | 1102 | -99.3 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 9.029 | 9.029 |  |  |  | 6217 | -99.9 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.59e-12 A/um, SS 107.8 mV/dec, DIBL 61.2 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 1.437 | 0 | 1.437 |  |  | 294.3 | -99.5 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 2.061 | 0 | 2.061 |  |  | 5188 | -100.0 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 4.62e-13 A/um, SS 96.6 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 2.469 | 0 | 2.469 |  |  | 2038 | -99.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 6.296 | 0 | 6.296 |  |  | 6021 | -99.9 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 4.938 | 0 | 4.938 |  |  | 4515 | -99.9 | 1 | X19 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 12.40 | 0 | 12.40 |  |  | 9464 | -99.9 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 10.44 | 0 | 10.44 |  |  | 10120 | -99.9 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 25.67 | 0 | 25.67 |  |  | 14180 | -99.8 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 5.318 | 0 | 5.318 |  |  | 2904 | -99.8 | 1 | X1 sky130_fd_pr__nfet_01v8 0.52/0.15; Ioff 1.58e-12 A/um, SS 103.6 mV/dec, DIBL 56.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 5.318 | 0 | 5.318 |  |  | 2904 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.52/0.15; Ioff 1.58e-12 A/um, SS 103.6 mV/dec, DIBL 56.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 3.522 | 0 | 3.522 |  |  | 3779 | -99.9 | 1 | X2 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 4.187 | 0 | 4.187 |  |  | 2997 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 5.652 | 0 | 5.652 |  |  | 4637 | -99.9 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.9e-13 A/um, SS 92.5 mV/dec, DIBL 53.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 5.457 | 0 | 5.457 |  |  | 3943 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 9.629 | 0 | 9.629 |  |  | 7090 | -99.9 | 1 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 7.037 | 0 | 7.037 |  |  | 7286 | -99.9 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 19.26 | 0 | 19.26 |  |  | 11570 | -99.8 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 14.07 | 0 | 14.07 |  |  | 14040 | -99.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 3.95e-13 A/um, SS 96.4 mV/dec, DIBL 42.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 2.374 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 3.67e-12 A/um, SS 110.1 mV/dec, DIBL 13.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 2.444 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 3.69e-12 A/um, SS 109.4 mV/dec, DIBL 16.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 2.584 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 4.14e-12 A/um, SS 111.9 mV/dec, DIBL 19.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 2.725 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 2.56e-12 A/um, SS 109.7 mV/dec, DIBL 15.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.006 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 1.48e-12 A/um, SS 108.3 mV/dec, DIBL 11.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 1.501 | 1.501 |  |  |  | 10.95 | -86.3 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 7.71e-13 A/um, SS 109.0 mV/dec, DIBL 52.3 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 14530000 | 14530000 |  |  |  | 63770000 | -77.2 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 7.71e-13 A/um, SS 109.0 mV/dec, DIBL 52.3 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 99.8%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 99.8% | no, kit median 99.8% over the 50% limit |
| section | 28 of 28 | 0 | 65 | 99.8% | no, kit median 99.8% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 99.9% |  |
| named | lpflow_isobufsrc_4 | 4 | 99.7% |  |
| named | lpflow_inputiso1p_1 | 4 | 99.7% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 99.8% |  |
| named | lpflow_inputisolatch_1 | 6 | 99.8% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 99.7% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 99.7% |  |
| section | lpflow_isobufsrc_1 | 4 | 99.8% |  |
| section | lpflow_isobufsrc_2 | 4 | 99.8% |  |
| section | lpflow_isobufsrc_8 | 4 | 99.5% |  |
| section | lpflow_isobufsrc_16 | 4 | 99.5% |  |
| section | lpflow_inputiso0n_1 | 4 | 99.8% |  |
| section | lpflow_inputiso0p_1 | 4 | 99.9% |  |
| section | lpflow_inputiso1n_1 | 4 | 99.8% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 99.7% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 99.9% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 99.9% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 99.9% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 99.8% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 99.9% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 99.9% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 99.9% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 99.9% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 81.7% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 1 |
| lpflow_isobufsrc_4 | 1 1 1 1 |
| lpflow_inputiso1p_1 | 1 1 1 1 |
| lpflow_isobufsrckapwr_16 | 1 1 1 1 |
| lpflow_inputisolatch_1 | 1 1 1 1 1 1 |
| lpflow_lsbuf_lh_isowell_tap_1 | 1 1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 1 1 |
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
| lpflow_clkinvkapwr_1 | 1 1 |
| lpflow_clkinvkapwr_4 | 1 1 |
| lpflow_clkinvkapwr_8 | 1 1 |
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
| lpflow_bleeder_1 | 1 1 |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 3121 | 3121 | 3.161 |
| lpflow_isobufsrc_4 | 4, 4 positive | 5356 | 5356 | 16.50 |
| lpflow_inputiso1p_1 | 4, 4 positive | 2196 | 2196 | 6.279 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 17550 | 17550 | 34.46 |
| lpflow_inputisolatch_1 | 6, 6 positive | 7429 | 7429 | 14.21 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 10000 | 10000 | 28.35 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 10000 | 10000 | 28.35 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 10660 | 10660 | 29.73 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 11890 | 11890 | 34.68 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 10660 | 10660 | 29.73 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 11890 | 11890 | 34.68 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 11890 | 11890 | 34.68 |
| lpflow_isobufsrc_1 | 4, 4 positive | 2647 | 2647 | 5.798 |
| lpflow_isobufsrc_2 | 4, 4 positive | 4350 | 4350 | 8.271 |
| lpflow_isobufsrc_8 | 4, 4 positive | 8456 | 8456 | 28.71 |
| lpflow_isobufsrc_16 | 4, 4 positive | 14340 | 14340 | 56.34 |
| lpflow_inputiso0n_1 | 4, 4 positive | 2759 | 2759 | 5.705 |
| lpflow_inputiso0p_1 | 4, 4 positive | 4701 | 4701 | 6.668 |
| lpflow_inputiso1n_1 | 4, 4 positive | 4924 | 4924 | 7.847 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 2741 | 2741 | 1.749 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 4029 | 4029 | 4.383 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 6990 | 6990 | 8.671 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 12150 | 12150 | 18.05 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 2904 | 2904 | 5.318 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 3388 | 3388 | 3.855 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 4290 | 4290 | 5.555 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 7188 | 7188 | 8.333 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 12810 | 12810 | 16.67 |
| lpflow_decapkapwr_3 | none | 2.374 |  | 0 |
| lpflow_decapkapwr_4 | none | 2.444 |  | 0 |
| lpflow_decapkapwr_6 | none | 2.584 |  | 0 |
| lpflow_decapkapwr_8 | none | 2.725 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.006 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 31890000 | 31890000 | 7267000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 1.235 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 5.087 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 19.26 | 67.5 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 19.26 | 68.8 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 14.07 | 29.2 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 19.26 | 58.0 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 1.437 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 2.061 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 2.469 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 6.296 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 4.938 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 12.40 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 10.44 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 25.67 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 5.318 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 5.318 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 3.522 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 4.187 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 5.652 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 5.457 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 9.629 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 7.037 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 19.26 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 14.07 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ss and 1.4 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.125 | A inverted | 0.740 | -0.615 | 0.304 | no |  |
| lpflow_isobufsrc_4 | 0.129 | A from SLEEP, SLEEP from A | 0.202 | -0.073 | 0.370 | no |  |
| lpflow_inputiso1p_1 | 0.290 | SLEEP inverted | 0.076 | 0.214 | 0.214 | no |  |
| lpflow_isobufsrckapwr_16 | 0.030 | SLEEP inverted | 0.079 | -0.049 | 0.227 | no |  |
| lpflow_inputisolatch_1 | 0.118 | D from Q, Q from D | 0.099 | 0.019 | 0.107 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.086 | A inverted | 0.111 | -0.025 | 0.025 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.086 | A inverted | 0.111 | -0.025 | 0.025 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.055 | A inverted | 0.128 | -0.073 | 0.073 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.021 | A inverted | 0.156 | -0.135 | 0.135 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.055 | A inverted | 0.128 | -0.073 | 0.073 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.021 | A inverted | 0.156 | -0.135 | 0.135 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.021 | A inverted | 0.156 | -0.135 | 0.135 | no |  |
| lpflow_isobufsrc_1 | 0.161 | A from SLEEP, SLEEP from A | 0.041 | 0.120 | 0.292 | no |  |
| lpflow_isobufsrc_2 | 0.187 | SLEEP inverted | 0.204 | -0.017 | 0.350 | no |  |
| lpflow_isobufsrc_8 | 0.190 | A inverted | 0.331 | -0.141 | 0.320 | no |  |
| lpflow_isobufsrc_16 | 0.160 | SLEEP inverted | 0.301 | -0.142 | 0.322 | no |  |
| lpflow_inputiso0n_1 | 0.040 | A from SLEEP_B, SLEEP_B from A | 0.033 | 0.007 | 0.096 | no |  |
| lpflow_inputiso0p_1 | 0.103 | SLEEP inverted | 0.048 | 0.055 | 0.111 | no |  |
| lpflow_inputiso1n_1 | 0.294 | SLEEP_B inverted | 0.154 | 0.141 | 0.182 | no |  |
| lpflow_clkinvkapwr_1 | 0.545 | A inverted | 0.701 | -0.157 | 0.157 | no |  |
| lpflow_clkinvkapwr_4 | 0.032 | A inverted | 0.438 | -0.407 | 0.407 | no |  |
| lpflow_clkinvkapwr_8 | 0.039 | A inverted | 0.361 | -0.321 | 0.400 | no |  |
| lpflow_clkinvkapwr_16 | 0.122 | A inverted | 0.269 | -0.147 | 0.391 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | -0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.088 | A inverted | 0.013 | 0.075 | 0.075 | no |  |
| lpflow_clkbufkapwr_4 | 0.028 | A inverted | 0.043 | -0.015 | 0.015 | no |  |
| lpflow_clkbufkapwr_8 | 0.074 | A inverted | 0.062 | 0.012 | 0.136 | no |  |
| lpflow_clkbufkapwr_16 | 0.110 | A inverted | 0.026 | 0.084 | 0.136 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.110 | SHORT inverted | 6.876 | -6.765 | 0.000 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 27.53 | 27.53 | 1.455 | 1.455 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 29.17 | 29.17 | 3.020 | 3.020 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 27.22 | 27.22 | 1.455 | 1.455 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 32.23 | 32.23 | 3.020 | 3.020 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 29.32 | 29.32 | 1.455 | 1.455 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 40.04 | 40.04 | 3.020 | 3.020 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 2.374 | -100.0 | 0.791 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 2.444 | -100.0 | 0.611 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 2.584 | -100.0 | 0.431 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 2.725 | -100.0 | 0.341 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.006 | -100.0 | 0.25 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 1.501 | 10.95 | -86.3 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 14530000 | 63770000 | -77.2 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 31890000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 1.235 | 5.087 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 14.07 | 19.26 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 8.732 | 34.07 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 1.437 | 2.061 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 2.469 | 6.296 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 4.938 | 12.40 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 10.44 | 25.67 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 5.318 | 5.318 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 3.522 | 4.187 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 5.457 | 5.652 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 7.037 | 9.629 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 14.07 | 19.26 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 1.437 | 1 | 294.3 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 1.235 | 0.859 | 750.2 | 2.55 |
| lpflow_clkinvkapwr | A=0 | 4 | 2.469 | 1.72 | 2038 | 6.93 |
| lpflow_clkinvkapwr | A=0 | 8 | 4.938 | 3.44 | 4515 | 15.3 |
| lpflow_clkinvkapwr | A=0 | 16 | 10.44 | 7.26 | 10120 | 34.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 2.061 | 1 | 5188 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 5.087 | 2.47 | 5492 | 1.06 |
| lpflow_clkinvkapwr | A=1 | 4 | 6.296 | 3.05 | 6021 | 1.16 |
| lpflow_clkinvkapwr | A=1 | 8 | 12.40 | 6.02 | 9464 | 1.82 |
| lpflow_clkinvkapwr | A=1 | 16 | 25.67 | 12.5 | 14180 | 2.73 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 4.410 | 1 | 2891 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 3.504 | 0.795 | 3289 | 1.14 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 9.280 | 2.1 | 4037 | 1.4 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 25.58 | 5.8 | 4729 | 1.64 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 47.22 | 10.7 | 8320 | 2.88 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 4.173 | 1 | 608.1 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 3.300 | 0.791 | 556.7 | 0.916 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 8.732 | 2.09 | 638.1 | 1.05 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 14.70 | 3.52 | 1615 | 2.66 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 29.08 | 6.97 | 3370 | 5.54 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 9.445 | 1 | 3302 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 17.21 | 1.82 | 6835 | 2.07 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 34.07 | 3.61 | 9623 | 2.91 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 64.20 | 6.8 | 16910 | 5.12 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 128.4 | 13.6 | 31050 | 9.41 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 5.164 | 1 | 3787 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 9.068 | 1.76 | 6717 | 1.77 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 13.92 | 2.7 | 7126 | 1.88 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 10.34 | 2 | 10570 | 2.79 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 20.67 | 4 | 14610 | 3.86 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 27.53 | 1 | 7779 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 27.22 | 0.989 | 8454 | 1.09 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 29.32 | 1.07 | 9492 | 1.22 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 29.17 | 1 | 12230 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 32.23 | 1.1 | 12870 | 1.05 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 40.04 | 1.37 | 14280 | 1.17 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 27.53 | 1 | 7779 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 27.22 | 0.989 | 8454 | 1.09 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 29.32 | 1.07 | 9492 | 1.22 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 29.17 | 1 | 12230 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 32.23 | 1.1 | 12870 | 1.05 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 40.04 | 1.37 | 14280 | 1.17 |
| lpflow_clkbufkapwr | A=0 | 1 | 5.318 | 1 | 2904 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 3.522 | 0.662 | 3779 | 1.3 |
| lpflow_clkbufkapwr | A=0 | 4 | 5.652 | 1.06 | 4637 | 1.6 |
| lpflow_clkbufkapwr | A=0 | 8 | 9.629 | 1.81 | 7090 | 2.44 |
| lpflow_clkbufkapwr | A=0 | 16 | 19.26 | 3.62 | 11570 | 3.99 |
| lpflow_clkbufkapwr | A=1 | 1 | 5.318 | 1 | 2904 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 4.187 | 0.787 | 2997 | 1.03 |
| lpflow_clkbufkapwr | A=1 | 4 | 5.457 | 1.03 | 3943 | 1.36 |
| lpflow_clkbufkapwr | A=1 | 8 | 7.037 | 1.32 | 7286 | 2.51 |
| lpflow_clkbufkapwr | A=1 | 16 | 14.07 | 2.65 | 14040 | 4.83 |
| lpflow_decapkapwr | always | 3 | 0 |  | 2.374 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 2.444 | 1.03 |
| lpflow_decapkapwr | always | 6 | 0 |  | 2.584 | 1.09 |
| lpflow_decapkapwr | always | 8 | 0 |  | 2.725 | 1.15 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.006 | 1.27 |

Not monotonic in drive strength:

- lpflow_clkinvkapwr A=0, ours: _2 (1.235 pW) under _1 (1.437 pW).
- lpflow_isobufsrc A=0 SLEEP=0, ours: _2 (3.504 pW) under _1 (4.410 pW).
- lpflow_isobufsrc A=0 SLEEP=1, ours: _2 (3.300 pW) under _1 (4.173 pW).
- lpflow_isobufsrc A=0 SLEEP=1, shipped: _2 (556.7 pW) under _1 (608.1 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _8 (10.34 pW) under _4 (13.92 pW).
- lpflow_lsbuf_lh_isowell_tap A=0, ours: _2 (27.22 pW) under _1 (27.53 pW).
- lpflow_lsbuf_lh_hl_isowell_tap A=0, ours: _2 (27.22 pW) under _1 (27.53 pW).
- lpflow_clkbufkapwr A=0, ours: _2 (3.522 pW) under _1 (5.318 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (4.187 pW) under _1 (5.318 pW).

The largest departure from the kit's scaling is lpflow_clkinvkapwr A=0 at _16: 7.26 times the weakest drive here against 34.4 shipped (0.68 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 7.26 | 34.4 | 0.68 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 10.7 | 2.88 | 0.57 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1.37 | 1.17 | 0.07 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1.37 | 1.17 | 0.07 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.662 | 1.3 | 0.29 |
