# Leakage findings at ss_n40C_1v76

Run: `python -m utdrip.compare --corner ss_n40C_1v76, 2026-12-21 13:24 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v76.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000006987 | 0 | 0.000006987 |  |  | 0.1214 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 5.22e-19 A/um, SS 58.3 mV/dec, DIBL 35.3 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000007919 |
| lpflow_clkinvkapwr_2 | A=1 | 4.488 | 0 | 4.488 |  |  | 5.314 | -15.5 | 4 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 5.985 | 5.985 |  |  |  | 7.081 | -15.5 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 5.985 | 5.985 |  |  |  | 7.076 | -15.4 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.497 | 1.497 |  |  |  | 1.992 | -24.9 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.519 | 1.519 |  |  |  | 2.186 | -30.5 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 1.496 | 1.496 |  |  |  | 1.934 | -22.6 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.007945 | 0.007945 |  |  |  | 0.02606 | -69.5 | 2 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 3.462 | 3.462 |  |  |  | 0.02637 | +13031.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 3.462 | 3.462 |  |  |  | 0.01920 | +17931.8 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 29.92 | 5.985 | 23.94 |  |  | 35.79 | -16.4 | 4 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 29.92 | 5.985 | 23.94 |  |  | 35.79 | -16.4 | 4 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 7.482 | 1.497 | 5.985 |  |  | 11.20 | -33.2 | 3 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 25.46 | 1.519 | 23.94 |  |  | 30.90 | -17.6 | 4 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed, level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: stored level lost: Q at 1.15e-09 V, expected 1.76 V; settle_low: stored level lost: Q at 1.15e-09 V, expected 1.76 V, level kept in 3 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 5.388 | 5.388 |  |  |  | 5.704 | -5.5 | 5 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.68e-20 A/um, SS 60.6 mV/dec, DIBL 37.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 5.388 | 5.388 |  |  |  | 5.795 | -7.0 | 5 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.68e-20 A/um, SS 60.6 mV/dec, DIBL 37.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5.866 | 5.866 |  |  |  | 2.136 | +174.6 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V | level kept in 4 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 5.863 | 5.863 |  |  |  | 2.248 | +160.8 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 3.537 | 3.537 |  | 0.000003510 |  | 0.1756 | +1914.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000004124 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 5.034 | 3.537 |  | 1.496 |  | 1.935 | +160.1 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 3.537 | 3.537 |  |  | 0.000003510 | 0.1756 | +1914.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000004124 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 5.034 | 3.537 |  |  | 1.496 | 1.935 | +160.1 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 4.761 | 4.761 |  |  | 0.000003510 | 3.707 | +28.4 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000004124 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 5.034 | 3.538 |  |  | 1.496 | 1.960 | +156.8 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.754 | 7.754 |  |  | 0.000003510 | 7.241 | +7.1 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000004124 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 5.034 | 3.538 |  |  | 1.496 | 2.016 | +149.7 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 4.761 | 4.761 |  | 0.000003510 |  | 3.707 | +28.4 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000004124 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 5.034 | 3.538 |  | 1.496 |  | 1.960 | +156.8 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 7.754 | 7.754 |  | 0.000003510 |  | 7.241 | +7.1 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000004124 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 5.034 | 3.538 |  | 1.496 |  | 2.016 | +149.7 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 7.754 | 7.754 |  | 0.000003510 |  | 7.238 | +7.1 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000004124 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 5.034 | 3.538 |  | 1.496 |  | 2.013 | +150.1 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 1.496 | 1.496 |  |  |  | 1.843 | -18.8 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 1.496 | 1.496 |  |  |  | 1.835 | -18.5 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 3.462 | 3.462 |  |  |  | 0.04582 | +7457.0 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 3.468 | 3.468 |  |  |  | 0.1454 | +2284.9 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 2.992 | 2.992 |  |  |  | 3.581 | -16.4 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 2.992 | 2.992 |  |  |  | 3.575 | -16.3 | 4 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 3.463 | 3.463 |  |  |  | 0.1107 | +3027.8 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 3.473 | 3.473 |  |  |  | 0.2602 | +1234.9 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.04548 | 0.04548 |  |  |  | 0.7498 | -93.9 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 11.97 | 11.97 |  |  |  | 14.17 | -15.5 | 4 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 2.994 | 2.994 |  |  |  | 4.016 | -25.4 | 4 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 14.96 | 14.96 |  |  |  | 17.68 | -15.4 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.09090 | 0.09090 |  |  |  | 1.410 | -93.6 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 23.94 | 23.94 |  |  |  | 28.36 | -15.6 | 4 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 5.989 | 5.989 |  |  |  | 8.114 | -26.2 | 4 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 29.92 | 29.92 |  |  |  | 35.34 | -15.3 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 1.496 | 1.496 |  |  |  | 1.844 | -18.9 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 1.496 | 1.496 |  |  |  | 1.841 | -18.7 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 6.924 | 6.924 |  |  |  | 0.03148 | +21897.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 6.924 | 6.924 |  |  |  | 0.06616 | +10366.3 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 4.958 | 4.958 |  |  |  | 1.860 | +166.6 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 3.462 | 3.462 |  |  |  | 0.09878 | +3404.9 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 4.958 | 4.958 |  |  |  | 2.029 | +144.4 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 3.462 | 3.462 |  |  |  | 0.09142 | +3687.3 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 3.470 | 3.470 |  |  |  | 0.05684 | +6004.9 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.06e-20 A/um, SS 60.6 mV/dec, DIBL 27.5 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000003510 | 0 | 0.000003510 |  |  | 0.04517 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 5.22e-19 A/um, SS 58.3 mV/dec, DIBL 35.3 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000004120 |
| lpflow_clkinvkapwr_1 | A=1 | 3.402 | 0 | 3.402 |  |  | 1.312 | +159.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 1.09e-20 A/um, SS 60.3 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.00001397 | 0 | 0.00001397 |  |  | 0.3689 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 5.22e-19 A/um, SS 58.3 mV/dec, DIBL 35.3 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001584 |
| lpflow_clkinvkapwr_4 | A=1 | 8.977 | 0 | 8.977 |  |  | 10.61 | -15.4 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00002795 | 0 | 0.00002795 |  |  | 0.8536 | -100.0 | 1 | X9 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 5.22e-19 A/um, SS 58.3 mV/dec, DIBL 35.3 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000003168 |
| lpflow_clkinvkapwr_8 | A=1 | 17.95 | 0 | 17.95 |  |  | 21.20 | -15.3 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00005591 | 0 | 0.00005591 |  |  | 2.005 | -100.0 | 1 | X39 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 5.22e-19 A/um, SS 58.3 mV/dec, DIBL 35.3 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000006347 |
| lpflow_clkinvkapwr_16 | A=1 | 35.91 | 0 | 35.91 |  |  | 42.39 | -15.3 | 4 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 1.768 | 0 | 1.768 |  |  | 0.07016 | +2420.5 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 1.768 | 0 | 1.768 |  |  | 0.07016 | +2420.5 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.2e-20 A/um, SS 60.3 mV/dec, DIBL 40.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 2.992 | 0 | 2.992 |  |  | 3.609 | -17.1 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 1.496 | 0 | 1.496 |  |  | 1.928 | -22.4 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 5.985 | 0 | 5.985 |  |  | 7.144 | -16.2 | 4 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 1.496 | 0 | 1.496 |  |  | 2.165 | -30.9 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 11.97 | 0 | 11.97 |  |  | 14.32 | -16.4 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 2.992 | 0 | 2.992 |  |  | 4.483 | -33.2 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 23.94 | 0 | 23.94 |  |  | 28.71 | -16.6 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 5.985 | 0 | 5.985 |  |  | 9.212 | -35.0 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 8.33e-21 A/um, SS 60.2 mV/dec, DIBL 41.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.61e-16 A/um, SS 68.8 mV/dec, DIBL 8.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 2.05e-16 A/um, SS 68.3 mV/dec, DIBL 10.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.36e-16 A/um, SS 69.9 mV/dec, DIBL 12.9 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.57e-16 A/um, SS 68.5 mV/dec, DIBL 10.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 1e-16 A/um, SS 67.6 mV/dec, DIBL 7.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000003511 | 0.000003511 |  |  |  | 0.006957 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 8.78e-18 A/um, SS 68.5 mV/dec, DIBL 34.4 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 26.4 mV) |
| lpflow_bleeder_1 | SHORT=1 | 59850000 | 59850000 |  |  |  | 164700000 | -63.7 | 2 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 8.78e-18 A/um, SS 68.5 mV/dec, DIBL 34.4 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 82 graded states of every library together: 66.6%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 27.7% | yes |
| section | 28 of 28 | 4 | 53 | 99.9% | no, kit median 99.9% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 57.8% |  |
| named | lpflow_isobufsrc_4 | 4 | 20.2% |  |
| named | lpflow_inputiso1p_1 | 4 | 6550.4% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 17.0% |  |
| named | lpflow_inputisolatch_1 | 4 | 83.9% | left out here: D=0 SLEEP_B=0 Q=0 and D=0 SLEEP_B=0 Q=1 fail their screen: the five observations of the first spread from 1.04e-17 to 1.20e-17 A on VPWR, and op and settle_low of the second lose Q |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 1037.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 1037.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 92.6% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 78.4% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 92.6% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 78.4% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 78.6% |  |
| section | lpflow_isobufsrc_1 | 4 | 1151.9% |  |
| section | lpflow_isobufsrc_2 | 4 | 625.7% |  |
| section | lpflow_isobufsrc_8 | 4 | 20.5% |  |
| section | lpflow_isobufsrc_16 | 4 | 20.9% |  |
| section | lpflow_inputiso0n_1 | 3 | 18.9% | left out here: A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| section | lpflow_inputiso0p_1 | 2 | 5266.4% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 5.92e-18 to 6.99e-18 A on VPWR, and of the second only the two settles converge |
| section | lpflow_inputiso1n_1 | 4 | 3546.1% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 129.7% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 57.7% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 57.7% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 57.6% | left out here: the proof's reference does not converge: the operating point of A=0 with node 0 at ground fails gmin and source stepping |
| section | lpflow_clkbufkapwr_1 | 2 | 2420.5% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 19.7% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 23.6% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 24.8% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 25.8% | left out here: the proof's reference does not converge: the operating point of A=1 with node 0 at ground fails gmin and source stepping |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 81.8% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 4 |
| lpflow_isobufsrc_4 | 4 4 4 3 |
| lpflow_inputiso1p_1 | 4 2 9 9 |
| lpflow_isobufsrckapwr_16 | 4 4 3 4 |
| lpflow_inputisolatch_1 | 0 0 5 5 9 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 6 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 5 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 6 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 5 9 |
| lpflow_lsbuf_lh_isowell_4 | 5 9 |
| lpflow_isobufsrc_1 | 4 4 9 9 |
| lpflow_isobufsrc_2 | 4 4 9 9 |
| lpflow_isobufsrc_8 | 1 4 4 4 |
| lpflow_isobufsrc_16 | 1 4 4 4 |
| lpflow_inputiso0n_1 | 0 4 4 9 |
| lpflow_inputiso0p_1 | 0 0 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 4 |
| lpflow_clkinvkapwr_8 | 1 4 |
| lpflow_clkinvkapwr_16 | 1 4 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 4 4 |
| lpflow_clkbufkapwr_4 | 4 3 |
| lpflow_clkbufkapwr_8 | 4 3 |
| lpflow_clkbufkapwr_16 | 4 3 |
| lpflow_decapkapwr_3 | 1 |
| lpflow_decapkapwr_4 | 1 |
| lpflow_decapkapwr_6 | 1 |
| lpflow_decapkapwr_8 | 1 |
| lpflow_decapkapwr_12 | 1 |
| lpflow_bleeder_1 | 1 2 |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 2.718 | 2.718 | 2.244 |
| lpflow_isobufsrc_4 | 4, 4 positive | 4.584 | 4.584 | 3.746 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.5013 | 0.5013 | 2.107 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 28.42 | 28.42 | 23.20 |
| lpflow_inputisolatch_1 | 6, 6 positive | 3.955 | 3.955 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 1.055 | 1.055 | 4.285 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 1.055 | 1.055 | 4.285 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 2.833 | 2.833 | 4.897 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 4.629 | 4.629 | 6.394 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 2.833 | 2.833 | 4.897 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 4.629 | 4.629 | 6.394 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 4.626 | 4.626 | 6.394 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.9673 | 0.9673 | 2.481 |
| lpflow_isobufsrc_2 | 4, 4 positive | 1.882 | 1.882 | 3.230 |
| lpflow_isobufsrc_8 | 4, 4 positive | 9.156 | 9.156 | 7.493 |
| lpflow_isobufsrc_16 | 4, 4 positive | 18.30 | 18.30 | 14.99 |
| lpflow_inputiso0n_1 | 4, 4 positive | 1.374 | 1.374 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 1.404 | 1.404 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.5689 | 0.5689 | 3.838 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.6783 | 0.6783 | 1.701 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 5.487 | 5.487 | 4.488 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 11.03 | 11.03 | 8.977 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 22.20 | 22.20 | 17.95 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.07016 | 0.07016 | 1.768 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 2.769 | 2.769 | 2.244 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 4.654 | 4.655 | 3.740 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 9.402 | 9.402 | 7.481 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 18.96 | 18.96 | 14.96 |
| lpflow_decapkapwr_3 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.098 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 82340000 | 82340000 | 29930000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000006987 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 4.488 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 23.94 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 23.94 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 5.985 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 23.94 | 94.0 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000003510 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 3.402 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.00001397 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 8.977 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00002795 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 17.95 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00005591 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 35.91 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 1.768 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 1.768 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 2.992 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 1.496 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 5.985 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 1.496 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 11.97 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 2.992 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 23.94 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 5.985 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ss and 1.76 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 2.083 | A inverted | 3.725 | -1.641 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.026 | SLEEP inverted | 0.023 | 0.003 | 0.268 | no |  |
| lpflow_inputiso1p_1 | 1.184 | SLEEP inverted | 0.248 | 0.935 | 0.000 | yes | 93.7 |
| lpflow_isobufsrckapwr_16 | 0.003 | SLEEP inverted | 0.217 | -0.214 | 0.269 | no |  |
| lpflow_inputisolatch_1 | 0.224 | D from Q, Q from D | 0.019 | 0.205 | 0.000 | yes | 81.5 |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.445 | A inverted | 0.598 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.445 | A inverted | 0.598 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.150 | A inverted | 0.126 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.184 | A inverted | 0.371 | -0.188 | 0.188 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.150 | A inverted | 0.126 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.184 | A inverted | 0.371 | -0.188 | 0.188 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.184 | A inverted | 0.372 | -0.188 | 0.188 | no |  |
| lpflow_isobufsrc_1 | 0.734 | A inverted | 0.369 | 0.365 | 0.279 | yes | 88.4 |
| lpflow_isobufsrc_2 | 0.602 | A inverted | 0.538 | 0.064 | 0.065 | no |  |
| lpflow_isobufsrc_8 | 0.027 | A inverted | 0.385 | -0.358 | 0.268 | no |  |
| lpflow_isobufsrc_16 | 0.030 | A inverted | 0.399 | -0.369 | 0.268 | no |  |
| lpflow_inputiso0n_1 | 0.001 | A from SLEEP_B, SLEEP_B from A | 0.001 | 0.000 | 0.000 | no |  |
| lpflow_inputiso0p_1 | 0.797 | A inverted | 0.062 | 0.735 | 0.145 | yes | 66.6 |
| lpflow_inputiso1n_1 | 0.121 | SLEEP_B inverted | 0.103 | 0.018 | 0.156 | no |  |
| lpflow_clkinvkapwr_1 | 2.262 | A inverted | 3.725 | -1.463 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.175 | A inverted | 3.633 | -1.459 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 2.206 | A inverted | 3.601 | -1.395 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 2.241 | A inverted | 3.566 | -1.325 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.014 | A inverted | 0.287 | -0.272 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.042 | A inverted | 0.560 | -0.519 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.049 | A inverted | 0.553 | -0.504 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.054 | A inverted | 0.548 | -0.494 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.429 | SHORT inverted | 11.803 | -10.374 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.248 against 1.184 as shipped; the kit median with it is 93.7%.
- lpflow_inputisolatch_1: D from Q, Q from D scores 0.019 against 0.224 as shipped; the kit median with it is 81.5%.
- lpflow_isobufsrc_1: A inverted scores 0.369 against 0.734 as shipped; the kit median with it is 88.4%.
- lpflow_inputiso0p_1: A inverted scores 0.062 against 0.797 as shipped; the kit median with it is 66.6%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 3.537 | 3.537 | 0.000003510 | 0.000003510 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 5.034 | 5.034 | 1.496 | 1.496 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 4.761 | 4.761 | 0.000003510 | 0.000003510 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 5.034 | 5.034 | 1.496 | 1.496 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 7.754 | 7.754 | 0.000003510 | 0.000003510 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 5.034 | 5.034 | 1.496 | 1.496 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 3.098 | -100.0 | 1.03 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.098 | -100.0 | 0.774 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 3.098 | -100.0 | 0.516 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 3.098 | -100.0 | 0.387 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.098 | -100.0 | 0.258 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000003511 | 0.006957 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 59850000 | 164700000 | -63.7 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 82340000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000006987 | 4.488 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 5.985 | 23.94 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 1.497 | 5.985 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000003510 | 3.402 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.00001397 | 8.977 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00002795 | 17.95 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 1.768 | 1.768 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 1.496 | 2.992 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 1.496 | 5.985 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 2.992 | 11.97 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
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

VPWR reaches no device of lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12: it carries wiring capacitance only, and its share is 0 in every state.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 1 | 0.000003510 | 1 | 0.04517 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000006987 | 1.99 | 0.1214 | 2.69 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.00001397 | 3.98 | 0.3689 | 8.17 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00002795 | 7.96 | 0.8536 | 18.9 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00005591 | 15.9 | 2.005 | 44.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 3.402 | 1 | 1.312 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 4.488 | 1.32 | 5.314 | 4.05 |
| lpflow_clkinvkapwr | A=1 | 4 | 8.977 | 2.64 | 10.61 | 8.09 |
| lpflow_clkinvkapwr | A=1 | 8 | 17.95 | 5.28 | 21.20 | 16.2 |
| lpflow_clkinvkapwr | A=1 | 16 | 35.91 | 10.6 | 42.39 | 32.3 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 1.496 | 1 | 1.843 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 2.992 | 2 | 3.581 | 1.94 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 5.985 | 4 | 7.081 | 3.84 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.04548 | 0.0304 | 0.7498 | 0.407 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.09090 | 0.0608 | 1.410 | 0.765 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 1.496 | 1 | 1.835 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 2.992 | 2 | 3.575 | 1.95 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 5.985 | 4 | 7.076 | 3.86 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 11.97 | 8 | 14.17 | 7.72 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 23.94 | 16 | 28.36 | 15.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 3.462 | 1 | 0.04582 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 3.463 | 1 | 0.1107 | 2.42 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 1.497 | 0.432 | 1.992 | 43.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 2.994 | 0.865 | 4.016 | 87.7 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 5.989 | 1.73 | 8.114 | 177 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 3.468 | 1 | 0.1454 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 3.473 | 1 | 0.2602 | 1.79 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 1.519 | 0.438 | 2.186 | 15 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 14.96 | 4.31 | 17.68 | 122 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 29.92 | 8.63 | 35.34 | 243 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 3.537 | 1 | 0.1756 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 4.761 | 1.35 | 3.707 | 21.1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 7.754 | 2.19 | 7.241 | 41.2 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 5.034 | 1 | 1.935 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 5.034 | 1 | 1.960 | 1.01 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 5.034 | 1 | 2.016 | 1.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 3.537 | 1 | 0.1756 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 4.761 | 1.35 | 3.707 | 21.1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 7.754 | 2.19 | 7.241 | 41.2 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 5.034 | 1 | 1.935 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 5.034 | 1 | 1.960 | 1.01 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 5.034 | 1 | 2.016 | 1.04 |
| lpflow_clkbufkapwr | A=0 | 1 | 1.768 | 1 | 0.07016 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 2.992 | 1.69 | 3.609 | 51.4 |
| lpflow_clkbufkapwr | A=0 | 4 | 5.985 | 3.38 | 7.144 | 102 |
| lpflow_clkbufkapwr | A=0 | 8 | 11.97 | 6.77 | 14.32 | 204 |
| lpflow_clkbufkapwr | A=0 | 16 | 23.94 | 13.5 | 28.71 | 409 |
| lpflow_clkbufkapwr | A=1 | 1 | 1.768 | 1 | 0.07016 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 1.496 | 0.846 | 1.928 | 27.5 |
| lpflow_clkbufkapwr | A=1 | 4 | 1.496 | 0.846 | 2.165 | 30.9 |
| lpflow_clkbufkapwr | A=1 | 8 | 2.992 | 1.69 | 4.483 | 63.9 |
| lpflow_clkbufkapwr | A=1 | 16 | 5.985 | 3.38 | 9.212 | 131 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.098 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.04548 pW) under _4 (5.985 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.7498 pW) under _4 (7.081 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (1.497 pW) under _2 (3.463 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (1.519 pW) under _2 (3.473 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (1.496 pW) under _1 (1.768 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _16: 1.73 times the weakest drive here against 177 shipped (2.01 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 2 | 1.32 | 4.05 | 0.49 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 1.73 | 177 | 2.01 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.19 | 41.2 | 1.27 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.19 | 41.2 | 1.27 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 131 | 1.59 |
