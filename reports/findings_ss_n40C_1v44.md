# Leakage findings at ss_n40C_1v44

Run: `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:24 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v44.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000004598 | 0 | 0.000004598 |  |  | 0.06350 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.59e-19 A/um, SS 57.9 mV/dec, DIBL 39.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000004505 |
| lpflow_clkinvkapwr_2 | A=1 | 0.2637 | 0 | 0.2637 |  |  | 0.3543 | -25.6 | 4 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 0.3517 | 0.3517 |  |  |  | 0.4731 | -25.7 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.3517 | 0.3517 |  |  |  | 0.4712 | -25.4 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.08844 | 0.08844 |  |  |  | 0.2268 | -61.0 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.08845 | 0.08845 |  |  |  | 0.1635 | -45.9 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 |  |  |  | 0.2014 | -56.3 | 2 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.0002305 | 0.0002305 |  |  |  | 0.01519 | -98.5 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 2.07 mV) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.2035 | 0.2035 |  |  |  | 0.01406 | +1347.4 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.2035 | 0.2035 |  |  |  | 0.01111 | +1730.9 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1.758 | 0.3517 | 1.407 |  |  | 2.567 | -31.5 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.758 | 0.3517 | 1.407 |  |  | 2.565 | -31.4 | 3 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 0.4401 | 0.08844 | 0.3517 |  |  | 1.808 | -75.7 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 1.495 | 0.08845 | 1.407 |  |  | 2.257 | -33.8 | 3 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 0.3166 | 0.3166 |  |  |  | 0.4361 | -27.4 | 4 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.31e-20 A/um, SS 60.6 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted, level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 0.3166 | 0.3166 |  |  |  | 0.4356 | -27.3 | 4 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.31e-20 A/um, SS 60.6 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 0.3166 | 0.3166 |  |  |  | 0.4814 | -34.2 | 3 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.31e-20 A/um, SS 60.6 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.3445 | 0.3445 |  |  |  | 0.1892 | +82.1 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.3444 | 0.3444 |  |  |  | 0.1931 | +78.4 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.2082 | 0.2082 |  | 0.000002312 |  | 0.08973 | +132.0 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002387 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.2961 | 0.2082 |  | 0.08792 |  | 0.1960 | +51.1 | 8 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2082 | 0.2082 |  |  | 0.000002312 | 0.08973 | +132.0 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002387 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.2961 | 0.2082 |  |  | 0.08792 | 0.1960 | +51.1 | 8 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.2801 | 0.2801 |  |  | 0.000002312 | 0.3220 | -13.0 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002387 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2961 | 0.2082 |  |  | 0.08792 | 0.2089 | +41.8 | 7 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.4559 | 0.4559 |  |  | 0.000002312 | 0.5557 | -18.0 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002387 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.2963 | 0.2083 |  |  | 0.08792 | 0.2375 | +24.7 | 6 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 0.2801 | 0.2801 |  | 0.000002312 |  | 0.3220 | -13.0 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002387 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.2961 | 0.2082 |  | 0.08792 |  | 0.2089 | +41.8 | 7 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 0.4559 | 0.4559 |  | 0.000002312 |  | 0.5557 | -18.0 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002387 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.2963 | 0.2083 |  | 0.08792 |  | 0.2375 | +24.7 | 6 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 0.4559 | 0.4559 |  | 0.000002312 |  | 0.5536 | -17.6 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002387 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.2963 | 0.2083 |  | 0.08792 |  | 0.2354 | +25.9 | 6 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.08792 | 0.08792 |  |  |  | 0.1549 | -43.2 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.08792 | 0.08792 |  |  |  | 0.1524 | -42.3 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.2036 | 0.2036 |  |  |  | 0.02388 | +752.4 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.2036 | 0.2036 |  |  |  | 0.01887 | +978.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 0.1758 | 0.1758 |  |  |  | 0.2570 | -31.6 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.1758 | 0.1758 |  |  |  | 0.2549 | -31.0 | 3 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.2037 | 0.2037 |  |  |  | 0.05567 | +265.9 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.2037 | 0.2037 |  |  |  | 0.03673 | +454.6 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.001213 | 0.001213 |  |  |  | 0.4712 | -99.7 | 1 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 3.26 mV) |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 0.7035 | 0.7035 |  |  |  | 0.9551 | -26.3 | 4 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.1769 | 0.1769 |  |  |  | 0.4857 | -63.6 | 2 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 0.8792 | 0.8792 |  |  |  | 1.169 | -24.8 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.002349 | 0.002349 |  |  |  | 0.9229 | -99.7 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 1.71 mV) |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 1.407 | 1.407 |  |  |  | 1.910 | -26.4 | 4 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 0.3538 | 0.3538 |  |  |  | 1.004 | -64.7 | 2 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 1.758 | 1.758 |  |  |  | 2.328 | -24.5 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.08792 | 0.08792 |  |  |  | 0.1558 | -43.6 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.08792 | 0.08792 |  |  |  | 0.1554 | -43.4 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.4069 | 0.4069 |  |  |  | 0.01702 | +2290.7 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.4069 | 0.4069 |  |  |  | 0.03557 | +1044.0 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.2913 | 0.2913 |  |  |  | 0.1620 | +79.8 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.2035 | 0.2035 |  |  |  | 0.05163 | +294.2 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.2914 | 0.2914 |  |  |  | 0.2477 | +17.6 | 6 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.2035 | 0.2035 |  |  |  | 0.04860 | +318.7 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.2037 | 0.2037 |  |  |  | 0.02909 | +600.1 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.65e-21 A/um, SS 60.6 mV/dec, DIBL 29.2 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000002312 | 0 | 0.000002312 |  |  | 0.02397 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.59e-19 A/um, SS 57.9 mV/dec, DIBL 39.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000002384 |
| lpflow_clkinvkapwr_1 | A=1 | 0.1999 | 0 | 0.1999 |  |  | 0.09601 | +108.3 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 8.75e-21 A/um, SS 60.3 mV/dec, DIBL 44.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.000009195 | 0 | 0.000009195 |  |  | 0.1922 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.59e-19 A/um, SS 57.9 mV/dec, DIBL 39.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000009010 |
| lpflow_clkinvkapwr_4 | A=1 | 0.5275 | 0 | 0.5275 |  |  | 0.7006 | -24.7 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00001839 | 0 | 0.00001839 |  |  | 0.4445 | -100.0 | 1 | X9 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.59e-19 A/um, SS 57.9 mV/dec, DIBL 39.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001802 |
| lpflow_clkinvkapwr_8 | A=1 | 1.055 | 0 | 1.055 |  |  | 1.398 | -24.5 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00003679 | 0 | 0.00003679 |  |  | 1.044 | -100.0 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.59e-19 A/um, SS 57.9 mV/dec, DIBL 39.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000003613 |
| lpflow_clkinvkapwr_16 | A=1 | 2.110 | 0 | 2.110 |  |  | 2.790 | -24.4 | 4 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.1039 | 0 | 0.1039 |  |  | 0.03506 | +196.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.1039 | 0 | 0.1039 |  |  | 0.03506 | +196.4 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.55e-21 A/um, SS 60.3 mV/dec, DIBL 44.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 0.1758 | 0 | 0.1758 |  |  | 0.2711 | -35.1 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.08792 | 0 | 0.08792 |  |  | 0.1997 | -56.0 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 0.3517 | 0 | 0.3517 |  |  | 0.5053 | -30.4 | 3 | X8 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.08792 | 0 | 0.08792 |  |  | 0.3230 | -72.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 0.7033 | 0 | 0.7033 |  |  | 1.029 | -31.6 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 0.1758 | 0 | 0.1758 |  |  | 0.7266 | -75.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 1.407 | 0 | 1.407 |  |  | 2.095 | -32.9 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 0.3517 | 0 | 0.3517 |  |  | 1.583 | -77.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.72e-21 A/um, SS 60.2 mV/dec, DIBL 45.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 2.074 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.53e-16 A/um, SS 68.8 mV/dec, DIBL 9.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 2.074 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.91e-16 A/um, SS 68.3 mV/dec, DIBL 11.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 2.074 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.16e-16 A/um, SS 69.9 mV/dec, DIBL 13.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 2.074 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.46e-16 A/um, SS 68.5 mV/dec, DIBL 11.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 2.074 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 9.54e-17 A/um, SS 67.6 mV/dec, DIBL 7.9 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000002391 | 0.000002391 |  |  |  | 0.004724 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 6.49e-18 A/um, SS 68.1 mV/dec, DIBL 37.9 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 24.8 mV) |
| lpflow_bleeder_1 | SHORT=1 | 21250000 | 21250000 |  |  |  | 82600000 | -74.3 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 6.49e-18 A/um, SS 68.1 mV/dec, DIBL 37.9 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 83 graded states of every library together: 56.3%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 53.7% | no, kit median 53.7% over the 50% limit |
| section | 28 of 28 | 2 | 57 | 63.6% | no, kit median 63.6% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 62.8% |  |
| named | lpflow_isobufsrc_4 | 4 | 35.8% |  |
| named | lpflow_inputiso1p_1 | 4 | 722.9% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 32.6% |  |
| named | lpflow_inputisolatch_1 | 5 | 34.2% | left out here: D=0 SLEEP_B=0 Q=1 fails its screen: op does not converge, and the four observations that do read 9.278e-17 A on VPWR but leave the latch's inner nodes apart |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 91.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 91.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 27.4% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 21.4% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 27.4% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 21.4% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 21.8% |  |
| section | lpflow_isobufsrc_1 | 4 | 397.8% |  |
| section | lpflow_isobufsrc_2 | 4 | 148.7% |  |
| section | lpflow_isobufsrc_8 | 4 | 45.0% |  |
| section | lpflow_isobufsrc_16 | 4 | 45.6% |  |
| section | lpflow_inputiso0n_1 | 3 | 43.6% | left out here: A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| section | lpflow_inputiso0p_1 | 2 | 561.9% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.58e-18 to 5.62e-18 A on VPWR, and of the second only the two settles converge |
| section | lpflow_inputiso1n_1 | 4 | 306.4% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 104.1% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 62.4% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 62.3% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 62.2% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 196.4% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 45.6% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 51.6% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 53.7% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 55.3% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 87.1% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 4 |
| lpflow_isobufsrc_4 | 4 4 2 3 |
| lpflow_inputiso1p_1 | 2 1 9 9 |
| lpflow_isobufsrckapwr_16 | 3 3 1 3 |
| lpflow_inputisolatch_1 | 4 0 4 3 9 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 8 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 8 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 4 7 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 4 6 |
| lpflow_lsbuf_lh_isowell_tap_2 | 4 7 |
| lpflow_lsbuf_lh_isowell_tap_4 | 4 6 |
| lpflow_lsbuf_lh_isowell_4 | 4 6 |
| lpflow_isobufsrc_1 | 3 3 9 9 |
| lpflow_isobufsrc_2 | 3 3 9 9 |
| lpflow_isobufsrc_8 | 1 4 2 4 |
| lpflow_isobufsrc_16 | 1 4 2 4 |
| lpflow_inputiso0n_1 | 0 3 3 9 |
| lpflow_inputiso0p_1 | 0 0 9 9 |
| lpflow_inputiso1n_1 | 9 6 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 4 |
| lpflow_clkinvkapwr_8 | 1 4 |
| lpflow_clkinvkapwr_16 | 1 4 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 3 2 |
| lpflow_clkbufkapwr_4 | 3 1 |
| lpflow_clkbufkapwr_8 | 3 1 |
| lpflow_clkbufkapwr_16 | 3 1 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.2089 | 0.2089 | 0.1319 |
| lpflow_isobufsrc_4 | 4, 4 positive | 0.3336 | 0.3337 | 0.2201 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.06045 | 0.06044 | 0.1238 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 2.299 | 2.299 | 1.363 |
| lpflow_inputisolatch_1 | 6, 6 positive | 0.3209 | 0.3209 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.1429 | 0.1429 | 0.2521 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.1429 | 0.1429 | 0.2521 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.2655 | 0.2655 | 0.2881 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 0.3966 | 0.3966 | 0.3761 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.2655 | 0.2655 | 0.2881 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 0.3966 | 0.3966 | 0.3761 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 0.3945 | 0.3945 | 0.3761 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.08751 | 0.08751 | 0.1457 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.1511 | 0.1511 | 0.1898 |
| lpflow_isobufsrc_8 | 4, 4 positive | 0.7703 | 0.7703 | 0.4402 |
| lpflow_isobufsrc_16 | 4, 4 positive | 1.541 | 1.541 | 0.8803 |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.1129 | 0.1129 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.1268 | 0.1268 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.09426 | 0.09425 | 0.2255 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.05999 | 0.05999 | 0.09997 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 0.4464 | 0.4464 | 0.2638 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 0.9210 | 0.9210 | 0.5275 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 1.917 | 1.917 | 1.055 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.03506 | 0.03506 | 0.1039 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.2354 | 0.2354 | 0.1319 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 0.4142 | 0.4142 | 0.2198 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 0.8778 | 0.8777 | 0.4396 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 1.839 | 1.839 | 0.8792 |
| lpflow_decapkapwr_3 | none | 2.074 |  | 0 |
| lpflow_decapkapwr_4 | none | 2.074 |  | 0 |
| lpflow_decapkapwr_6 | none | 2.074 |  | 0 |
| lpflow_decapkapwr_8 | none | 2.074 |  | 0 |
| lpflow_decapkapwr_12 | none | 2.074 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 41300000 | 41300000 | 10620000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000004598 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 0.2637 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 1.407 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 1.407 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.3517 | 79.9 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 1.407 | 94.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000002312 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.1999 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.000009195 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 0.5275 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00001839 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 1.055 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00003679 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 2.110 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.1039 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.1039 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 0.1758 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.08792 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 0.3517 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.08792 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 0.7033 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 0.1758 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 1.407 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 0.3517 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ss and 1.44 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 2.006 | A inverted | 2.753 | -0.747 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.070 | SLEEP inverted | 0.070 | -0.000 | 0.267 | no |  |
| lpflow_inputiso1p_1 | 0.811 | SLEEP inverted | 0.250 | 0.561 | 0.000 | yes | 61.0 |
| lpflow_isobufsrckapwr_16 | 0.007 | SLEEP inverted | 0.041 | -0.033 | 0.268 | no |  |
| lpflow_inputisolatch_1 | 0.043 | D from Q, Q from D | 0.039 | 0.005 | 0.000 | yes | 61.0 |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.093 | A inverted | 0.246 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.093 | A inverted | 0.246 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.106 | A inverted | 0.082 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.091 | A inverted | 0.278 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.106 | A inverted | 0.082 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.091 | A inverted | 0.278 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.092 | A inverted | 0.279 | -0.187 | 0.187 | no |  |
| lpflow_isobufsrc_1 | 0.588 | A inverted | 0.224 | 0.365 | 0.279 | yes | 56.3 |
| lpflow_isobufsrc_2 | 0.364 | A inverted | 0.300 | 0.064 | 0.064 | no |  |
| lpflow_isobufsrc_8 | 0.157 | A inverted | 0.195 | -0.037 | 0.267 | no |  |
| lpflow_isobufsrc_16 | 0.165 | A inverted | 0.190 | -0.025 | 0.267 | no |  |
| lpflow_inputiso0n_1 | 0.001 | A from SLEEP_B, SLEEP_B from A | 0.001 | 0.000 | 0.000 | no |  |
| lpflow_inputiso0p_1 | 0.402 | A inverted | 0.006 | 0.395 | 0.145 | yes | 56.3 |
| lpflow_inputiso1n_1 | 0.125 | SLEEP_B inverted | 0.111 | 0.013 | 0.156 | no |  |
| lpflow_clkinvkapwr_1 | 2.167 | A inverted | 2.770 | -0.603 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.098 | A inverted | 2.660 | -0.562 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 2.131 | A inverted | 2.628 | -0.497 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 2.166 | A inverted | 2.593 | -0.427 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.084 | A inverted | 0.217 | -0.133 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.204 | A inverted | 0.398 | -0.194 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.225 | A inverted | 0.377 | -0.151 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.240 | A inverted | 0.362 | -0.122 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.353 | SHORT inverted | 11.596 | -10.243 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.250 against 0.811 as shipped; the kit median with it is 61.0%.
- lpflow_inputisolatch_1: D from Q, Q from D scores 0.039 against 0.043 as shipped; the kit median with it is 61.0%.
- lpflow_isobufsrc_1: A inverted scores 0.224 against 0.588 as shipped; the kit median with it is 56.3%.
- lpflow_inputiso0p_1: A inverted scores 0.006 against 0.402 as shipped; the kit median with it is 56.3%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.196 | 0.2961 | VPWR | 0.2082 | +6.2 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.196 | 0.2961 | VPB | 0.2078 | +6.0 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.196 | 0.2961 | VPWR | 0.2082 | +6.2 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.196 | 0.2961 | VPB | 0.2078 | +6.0 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2089 | 0.2961 | VPWR | 0.2082 | -0.3 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.2089 | 0.2961 | VPB | 0.2078 | -0.5 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.2089 | 0.2961 | VPWR | 0.2082 | -0.3 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.2089 | 0.2961 | VPB | 0.2078 | -0.5 |

8 of 83 graded states match one rail. Graded against that rail where one matches, the kit median would be 56.3%, against 56.3% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.2082 | 0.2082 | 0.000002312 | 0.000002312 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 0.2961 | 0.2961 | 0.08792 | 0.08792 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 0.2801 | 0.2801 | 0.000002312 | 0.000002312 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 0.2961 | 0.2961 | 0.08792 | 0.08792 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 0.4559 | 0.4559 | 0.000002312 | 0.000002312 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 0.2963 | 0.2963 | 0.08792 | 0.08792 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 2.074 | -100.0 | 0.691 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 2.074 | -100.0 | 0.518 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 2.074 | -100.0 | 0.346 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 2.074 | -100.0 | 0.259 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 2.074 | -100.0 | 0.173 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000002391 | 0.004724 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 21250000 | 82600000 | -74.3 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 41300000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000004598 | 0.2637 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.3517 | 1.407 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.08844 | 0.3517 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000002312 | 0.1999 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.000009195 | 0.5275 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00001839 | 1.055 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.00003679 | 2.110 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.1039 | 0.1039 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.08792 | 0.1758 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.08792 | 0.3517 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 0.1758 | 0.7033 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.3517 | 1.407 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.000002312 | 1 | 0.02397 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000004598 | 1.99 | 0.06350 | 2.65 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.000009195 | 3.98 | 0.1922 | 8.02 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00001839 | 7.95 | 0.4445 | 18.5 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00003679 | 15.9 | 1.044 | 43.6 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.1999 | 1 | 0.09601 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 0.2637 | 1.32 | 0.3543 | 3.69 |
| lpflow_clkinvkapwr | A=1 | 4 | 0.5275 | 2.64 | 0.7006 | 7.3 |
| lpflow_clkinvkapwr | A=1 | 8 | 1.055 | 5.28 | 1.398 | 14.6 |
| lpflow_clkinvkapwr | A=1 | 16 | 2.110 | 10.6 | 2.790 | 29.1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.08792 | 1 | 0.1549 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 0.1758 | 2 | 0.2570 | 1.66 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 0.3517 | 4 | 0.4731 | 3.05 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.001213 | 0.0138 | 0.4712 | 3.04 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.002349 | 0.0267 | 0.9229 | 5.96 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 0.08792 | 1 | 0.1524 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 0.1758 | 2 | 0.2549 | 1.67 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 0.3517 | 4 | 0.4712 | 3.09 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 0.7035 | 8 | 0.9551 | 6.27 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 1.407 | 16 | 1.910 | 12.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.2036 | 1 | 0.02388 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.2037 | 1 | 0.05567 | 2.33 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.08844 | 0.434 | 0.2268 | 9.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 0.1769 | 0.869 | 0.4857 | 20.3 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 0.3538 | 1.74 | 1.004 | 42 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.2036 | 1 | 0.01887 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.2037 | 1 | 0.03673 | 1.95 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.08845 | 0.435 | 0.1635 | 8.66 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 0.8792 | 4.32 | 1.169 | 61.9 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 1.758 | 8.64 | 2.328 | 123 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.2082 | 1 | 0.08973 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 0.2801 | 1.35 | 0.3220 | 3.59 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 0.4559 | 2.19 | 0.5557 | 6.19 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 0.2961 | 1 | 0.1960 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 0.2961 | 1 | 0.2089 | 1.07 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 0.2963 | 1 | 0.2375 | 1.21 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.2082 | 1 | 0.08973 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 0.2801 | 1.35 | 0.3220 | 3.59 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 0.4559 | 2.19 | 0.5557 | 6.19 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 0.2961 | 1 | 0.1960 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 0.2961 | 1 | 0.2089 | 1.07 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 0.2963 | 1 | 0.2375 | 1.21 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.1039 | 1 | 0.03506 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.1758 | 1.69 | 0.2711 | 7.73 |
| lpflow_clkbufkapwr | A=0 | 4 | 0.3517 | 3.38 | 0.5053 | 14.4 |
| lpflow_clkbufkapwr | A=0 | 8 | 0.7033 | 6.77 | 1.029 | 29.3 |
| lpflow_clkbufkapwr | A=0 | 16 | 1.407 | 13.5 | 2.095 | 59.8 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.1039 | 1 | 0.03506 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.08792 | 0.846 | 0.1997 | 5.7 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.08792 | 0.846 | 0.3230 | 9.21 |
| lpflow_clkbufkapwr | A=1 | 8 | 0.1758 | 1.69 | 0.7266 | 20.7 |
| lpflow_clkbufkapwr | A=1 | 16 | 0.3517 | 3.38 | 1.583 | 45.2 |
| lpflow_decapkapwr | always | 3 | 0 |  | 2.074 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 2.074 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 2.074 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 2.074 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 2.074 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.001213 pW) under _4 (0.3517 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.4712 pW) under _4 (0.4731 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (0.08844 pW) under _2 (0.2037 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (0.08845 pW) under _2 (0.2037 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (0.08792 pW) under _1 (0.1039 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=0 SLEEP=0 at _16: 0.0267 times the weakest drive here against 5.96 shipped (2.35 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 2 | 1.32 | 3.69 | 0.45 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.0267 | 5.96 | 2.35 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.19 | 6.19 | 0.45 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.19 | 6.19 | 0.45 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 45.2 | 1.13 |
