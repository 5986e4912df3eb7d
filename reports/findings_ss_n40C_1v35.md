# Leakage findings at ss_n40C_1v35

Run: `python -m utdrip.compare --corner ss_n40C_1v35, 2026-12-21 13:23 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v35.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v35.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000004024 | 0 | 0.000004024 |  |  | 0.05210 | -100.0 | 1 | X3 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.21e-19 A/um, SS 57.7 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000003792 |
| lpflow_clkinvkapwr_2 | A=1 | 0.09628 | 0 | 0.09628 |  |  | 0.1396 | -31.0 | 3 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 0.1284 | 0.1284 |  |  |  | 0.1872 | -31.4 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.1284 | 0.1284 |  |  |  | 0.1857 | -30.8 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.03253 | 0.03253 |  |  |  | 0.1347 | -75.9 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.03225 | 0.03225 |  |  |  | 0.07703 | -58.1 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.03210 | 0.03210 |  |  |  | 0.1146 | -72.0 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.0001022 | 0.0001022 |  |  |  | 0.01290 | -99.2 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.98e-17 A/um, SS 67.2 mV/dec, DIBL 47.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 5.96 mV) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.07431 | 0.07431 |  |  |  | 0.01168 | +536.2 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.07431 | 0.07431 |  |  |  | 0.009417 | +689.1 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 0.6419 | 0.1284 | 0.5135 |  |  | 1.100 | -41.7 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 0.6419 | 0.1284 | 0.5135 |  |  | 48.44 | -98.7 | 1 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 0.1609 | 0.03253 | 0.1284 |  |  | 1.229 | -86.9 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 0.5457 | 0.03226 | 0.5135 |  |  | 0.9900 | -44.9 | 3 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 0.1156 | 0.1156 |  |  |  | 0.1991 | -41.9 | 3 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.22e-20 A/um, SS 60.6 mV/dec, DIBL 41.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.1258 | 0.1258 |  |  |  | 0.09855 | +27.7 | 6 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 0.1156 | 0.1156 |  |  |  | 0.1988 | -41.9 | 3 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.22e-20 A/um, SS 60.6 mV/dec, DIBL 41.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 0.1156 | 0.1156 |  |  |  | 0.2358 | -51.0 | 2 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.22e-20 A/um, SS 60.6 mV/dec, DIBL 41.2 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.1258 | 0.1258 |  |  |  | 0.09786 | +28.6 | 6 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.1258 | 0.1258 |  |  |  | 0.09861 | +27.6 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.07614 | 0.07613 |  | 0.000002025 |  | 0.07357 | +3.5 | 5 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002022 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.1082 | 0.07613 |  | 0.03209 |  | 0.1095 | -1.2 | 5 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.07614 | 0.07613 |  |  | 0.000002025 | 0.07357 | +3.5 | 5 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002022 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1082 | 0.07613 |  |  | 0.03209 | 0.1095 | -1.2 | 5 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1024 | 0.1024 |  |  | 0.000002025 | 0.1637 | -37.5 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002022 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1083 | 0.07619 |  |  | 0.03209 | 0.1200 | -9.8 | 5 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.1666 | 0.1666 |  |  | 0.000002025 | 0.2549 | -34.7 | 3 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002022 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1084 | 0.07630 |  |  | 0.03209 | 0.1434 | -24.4 | 4 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 0.1024 | 0.1024 |  | 0.000002025 |  | 0.1637 | -37.5 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002022 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.1083 | 0.07619 |  | 0.03209 |  | 0.1200 | -9.8 | 5 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 0.1666 | 0.1666 |  | 0.000002025 |  | 0.2549 | -34.7 | 3 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002022 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.1084 | 0.07630 |  | 0.03209 |  | 0.1434 | -24.4 | 4 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 0.1666 | 0.1666 |  | 0.000002025 |  | 0.2530 | -34.2 | 3 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002022 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.1084 | 0.07630 |  | 0.03209 |  | 0.1416 | -23.5 | 4 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.03209 | 0.03209 |  |  |  | 0.07659 | -58.1 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.03209 | 0.03209 |  |  |  | 0.07488 | -57.1 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.07437 | 0.07437 |  |  |  | 0.01974 | +276.8 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.07430 | 0.07430 |  |  |  | 0.01316 | +464.5 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 0.06419 | 0.06419 |  |  |  | 0.1102 | -41.8 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.06419 | 0.06419 |  |  |  | 0.1087 | -41.0 | 3 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.07448 | 0.07448 |  |  |  | 0.04538 | +64.1 | 8 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.07434 | 0.07434 |  |  |  | 0.02605 | +185.4 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.0004341 | 0.0004341 |  |  |  | 0.4008 | -99.9 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.98e-17 A/um, SS 67.2 mV/dec, DIBL 47.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 7.8 mV) |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 0.2568 | 0.2568 |  |  |  | 0.3792 | -32.3 | 3 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.06505 | 0.06505 |  |  |  | 0.2965 | -78.1 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 0.3209 | 0.3209 |  |  |  | 0.4561 | -29.6 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.0008355 | 0.0008357 |  |  |  | 0.1315 | -99.4 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.98e-17 A/um, SS 67.2 mV/dec, DIBL 47.5 mV/V | unresolved VPWR, no zero-gmin figure: the run at ten times gmin did not converge |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 0.5137 | 0.5137 |  |  |  | 0.7635 | -32.7 | 3 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 0.1301 | 0.1301 |  |  |  | 0.6195 | -79.0 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 0.6418 | 0.6418 |  |  |  | 0.9043 | -29.0 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.03209 | 0.03209 |  |  |  | 0.07742 | -58.5 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.1486 | 0.1486 |  |  |  | 0.01420 | +946.2 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.1486 | 0.1486 |  |  |  | 0.02949 | +403.8 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.1064 | 0.1064 |  |  |  | 0.08217 | +29.4 | 6 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.07431 | 0.07431 |  |  |  | 0.04242 | +75.2 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.1064 | 0.1064 |  |  |  | 0.1520 | -30.0 | 3 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.07431 | 0.07431 |  |  |  | 0.04009 | +85.4 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.07436 | 0.07436 |  |  |  | 0.02394 | +210.6 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.17e-21 A/um, SS 60.6 mV/dec, DIBL 29.8 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000002024 | 0 | 0.000002024 |  |  | 0.01976 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.21e-19 A/um, SS 57.7 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000002019 |
| lpflow_clkinvkapwr_1 | A=1 | 0.07298 | 0 | 0.07298 |  |  | 0.04185 | +74.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 8.19e-21 A/um, SS 60.3 mV/dec, DIBL 45.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.000008048 | 0 | 0.000008048 |  |  | 0.1574 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.21e-19 A/um, SS 57.7 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000007583 |
| lpflow_clkinvkapwr_4 | A=1 | 0.1926 | 0 | 0.1926 |  |  | 0.2732 | -29.5 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00001610 | 0 | 0.00001610 |  |  | 0.3639 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.21e-19 A/um, SS 57.7 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001517 |
| lpflow_clkinvkapwr_8 | A=1 | 0.3851 | 0 | 0.3851 |  |  | 0.5434 | -29.1 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00003220 | 0 | 0.00003220 |  |  | 0.8552 | -100.0 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.21e-19 A/um, SS 57.7 mV/dec, DIBL 40.6 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000003042 |
| lpflow_clkinvkapwr_16 | A=1 | 0.7702 | 0 | 0.7702 |  |  | 1.082 | -28.8 | 4 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.03794 | 0 | 0.03794 |  |  | 0.02859 | +32.7 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.03794 | 0 | 0.03794 |  |  | 0.02859 | +32.7 | 7 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.93e-21 A/um, SS 60.3 mV/dec, DIBL 45.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 0.06419 | 0 | 0.06419 |  |  | 0.1217 | -47.3 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.03210 | 0 | 0.03210 |  |  | 0.1133 | -71.7 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 0.1284 | 0 | 0.1284 |  |  | 0.2135 | -39.9 | 3 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.03210 | 0 | 0.03210 |  |  | 0.2143 | -85.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 0.2567 | 0 | 0.2567 |  |  | 0.4419 | -41.9 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 0.06420 | 0 | 0.06420 |  |  | 0.4947 | -87.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 0.5135 | 0 | 0.5135 |  |  | 0.9147 | -43.9 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 0.1284 | 0 | 0.1284 |  |  | 1.096 | -88.3 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.29e-21 A/um, SS 60.2 mV/dec, DIBL 46.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 1.823 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.5e-16 A/um, SS 68.8 mV/dec, DIBL 9.3 mV/V | shipped as cell_leakage_power only, no device off; the device named has the largest Vds, unresolved VPWR KAPWR, no zero-gmin figure: the run at ten times gmin did not converge |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 1.823 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.87e-16 A/um, SS 68.3 mV/dec, DIBL 11.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 1.823 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.1e-16 A/um, SS 69.9 mV/dec, DIBL 14.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 1.823 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.43e-16 A/um, SS 68.5 mV/dec, DIBL 11.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 1.823 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 9.4e-17 A/um, SS 67.6 mV/dec, DIBL 8.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000002114 | 0.000002114 |  |  |  | 0.004173 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 5.92e-18 A/um, SS 68.0 mV/dec, DIBL 39.1 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 24.3 mV) |
| lpflow_bleeder_1 | SHORT=1 | 14270000 | 14270000 |  |  |  | 64430000 | -77.8 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 5.92e-18 A/um, SS 68.0 mV/dec, DIBL 39.1 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 83 graded states of every library together: 51.0%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 65.1% | no, kit median 65.1% over the 50% limit |
| section | 28 of 28 | 2 | 57 | 57.1% | no, kit median 57.1% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 65.5% |  |
| named | lpflow_isobufsrc_4 | 4 | 44.8% |  |
| named | lpflow_inputiso1p_1 | 4 | 317.7% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 65.9% |  |
| named | lpflow_inputisolatch_1 | 6 | 35.2% | left out here: the proof's reference does not converge: the release of D=0 SLEEP_B=0 Q=1 with node 0 at the supply fails gmin and source stepping, in the cell's session and alone |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 2.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 2.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 23.6% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 29.5% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 23.6% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 29.5% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 28.8% |  |
| section | lpflow_isobufsrc_1 | 4 | 167.5% |  |
| section | lpflow_isobufsrc_2 | 4 | 52.9% |  |
| section | lpflow_isobufsrc_8 | 4 | 55.2% |  |
| section | lpflow_isobufsrc_16 | 4 | 55.9% |  |
| section | lpflow_inputiso0n_1 | 2 | 502.4% | left out here: A=0 SLEEP_B=0 and A=1 SLEEP_B=0 fail their screen: op and op_gmin read 2.36e-18 A on VPWR against 1.37e-18 A in settle_high, and the four observations of the second spread from 2.67e-18 to 3.74e-18 A |
| section | lpflow_inputiso0p_1 | 2 | 216.6% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.11e-18 to 5.18e-18 A on VPWR, and of the second only the two settles converge |
| section | lpflow_inputiso1n_1 | 4 | 80.3% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 87.2% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 64.8% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 64.6% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 64.4% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 32.7% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 59.5% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 62.4% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 64.5% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 66.1% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 88.9% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 3 |
| lpflow_isobufsrc_4 | 3 3 1 2 |
| lpflow_inputiso1p_1 | 1 1 9 9 |
| lpflow_isobufsrckapwr_16 | 3 1 1 3 |
| lpflow_inputisolatch_1 | 3 6 3 2 6 6 |
| lpflow_lsbuf_lh_isowell_tap_1 | 5 5 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 5 5 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 3 5 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 3 4 |
| lpflow_lsbuf_lh_isowell_tap_2 | 3 5 |
| lpflow_lsbuf_lh_isowell_tap_4 | 3 4 |
| lpflow_lsbuf_lh_isowell_4 | 3 4 |
| lpflow_isobufsrc_1 | 2 2 9 9 |
| lpflow_isobufsrc_2 | 3 3 8 9 |
| lpflow_isobufsrc_8 | 1 3 1 4 |
| lpflow_isobufsrc_16 | 1 3 1 4 |
| lpflow_inputiso0n_1 | 0 2 0 9 |
| lpflow_inputiso0p_1 | 0 0 9 6 |
| lpflow_inputiso1n_1 | 9 3 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 4 |
| lpflow_clkinvkapwr_8 | 1 4 |
| lpflow_clkinvkapwr_16 | 1 4 |
| lpflow_clkbufkapwr_1 | 7 7 |
| lpflow_clkbufkapwr_2 | 3 1 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.09587 | 0.09585 | 0.04814 |
| lpflow_isobufsrc_4 | 4, 4 positive | 0.1461 | 0.1462 | 0.08041 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.03715 | 0.03715 | 0.04521 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 12.94 | 12.94 | 0.4976 |
| lpflow_inputisolatch_1 | 6, 6 positive | 0.1548 | 0.1548 | 0.1207 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.09153 | 0.09154 | 0.09218 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.09153 | 0.09154 | 0.09218 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.1418 | 0.1419 | 0.1053 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 0.1991 | 0.1992 | 0.1375 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.1418 | 0.1419 | 0.1053 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 0.1991 | 0.1992 | 0.1375 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 0.1973 | 0.1973 | 0.1375 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.04609 | 0.04609 | 0.05321 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.07258 | 0.07258 | 0.06930 |
| lpflow_isobufsrc_8 | 4, 4 positive | 0.3831 | 0.3832 | 0.1608 |
| lpflow_isobufsrc_16 | 4, 4 positive | 0.6047 | 0.6047 | 0.3216 |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.05505 | 0.05505 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.06623 | 0.06623 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.06461 | 0.06461 | 0.08234 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.03080 | 0.03080 | 0.03649 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 0.2153 | 0.2153 | 0.09628 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 0.4537 | 0.4536 | 0.1926 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 0.9689 | 0.9688 | 0.3851 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.02859 | 0.02859 | 0.03794 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.1175 | 0.1175 | 0.04814 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 0.2139 | 0.2139 | 0.08024 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 0.4683 | 0.4683 | 0.1605 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 1.005 | 1.005 | 0.3209 |
| lpflow_decapkapwr_3 | none | 1.823 |  | 0 |
| lpflow_decapkapwr_4 | none | 1.823 |  | 0 |
| lpflow_decapkapwr_6 | none | 1.823 |  | 0 |
| lpflow_decapkapwr_8 | none | 1.823 |  | 0 |
| lpflow_decapkapwr_12 | none | 1.823 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 32210000 | 32210000 | 7136000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000004024 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 0.09628 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.5135 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.5135 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.1284 | 79.8 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.5135 | 94.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000002024 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.07298 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.000008048 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 0.1926 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00001610 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 0.3851 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00003220 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 0.7702 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.03794 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.03794 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 0.06419 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.03210 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 0.1284 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.03210 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 0.2567 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 0.06420 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 0.5135 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 0.1284 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ss and 1.35 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 1.975 | A inverted | 2.403 | -0.428 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.109 | SLEEP inverted | 0.107 | 0.002 | 0.266 | no |  |
| lpflow_inputiso1p_1 | 0.725 | SLEEP inverted | 0.251 | 0.474 | 0.000 | yes | 51.0 |
| lpflow_isobufsrckapwr_16 | 0.324 | A from SLEEP, SLEEP from A | 0.024 | 0.300 | 0.268 | yes | 47.8 |
| lpflow_inputisolatch_1 | 0.171 | D from Q, Q from D | 0.171 | 0.000 | 0.037 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.010 | A inverted | 0.163 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.010 | A inverted | 0.163 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.080 | A inverted | 0.055 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.032 | A inverted | 0.218 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.080 | A inverted | 0.055 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.032 | A inverted | 0.218 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.033 | A inverted | 0.219 | -0.187 | 0.187 | no |  |
| lpflow_isobufsrc_1 | 0.477 | A inverted | 0.112 | 0.365 | 0.279 | yes | 44.9 |
| lpflow_isobufsrc_2 | 0.225 | A inverted | 0.160 | 0.065 | 0.065 | no |  |
| lpflow_isobufsrc_8 | 0.253 | A from SLEEP, SLEEP from A | 0.352 | -0.099 | 0.266 | no |  |
| lpflow_isobufsrc_16 | 0.264 | A inverted | 0.120 | 0.144 | 0.266 | no |  |
| lpflow_inputiso0n_1 | 0.701 | A inverted | 0.036 | 0.666 | 0.253 | yes | 51.0 |
| lpflow_inputiso0p_1 | 0.295 | A inverted | 0.039 | 0.257 | 0.145 | yes | 55.1 |
| lpflow_inputiso1n_1 | 0.124 | SLEEP_B inverted | 0.112 | 0.013 | 0.156 | no |  |
| lpflow_clkinvkapwr_1 | 2.116 | A inverted | 2.441 | -0.326 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.070 | A inverted | 2.309 | -0.239 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 2.102 | A inverted | 2.276 | -0.174 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 2.138 | A inverted | 2.241 | -0.102 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.135 | A inverted | 0.166 | -0.031 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.302 | A inverted | 0.300 | 0.002 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.325 | A inverted | 0.276 | 0.049 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.340 | A inverted | 0.262 | 0.078 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.320 | SHORT inverted | 11.509 | -10.189 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.251 against 0.725 as shipped; the kit median with it is 51.0%.
- lpflow_isobufsrckapwr_16: A from SLEEP, SLEEP from A scores 0.024 against 0.324 as shipped; the kit median with it is 47.8%.
- lpflow_isobufsrc_1: A inverted scores 0.112 against 0.477 as shipped; the kit median with it is 44.9%.
- lpflow_inputiso0n_1: A inverted scores 0.036 against 0.701 as shipped; the kit median with it is 51.0%.
- lpflow_inputiso0p_1: A inverted scores 0.039 against 0.295 as shipped; the kit median with it is 55.1%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.07614 | 0.07614 | 0.000002025 | 0.000002025 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 0.1082 | 0.1082 | 0.03209 | 0.03209 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 0.1024 | 0.1024 | 0.000002025 | 0.000002025 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 0.1083 | 0.1083 | 0.03209 | 0.03209 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 0.1666 | 0.1666 | 0.000002025 | 0.000002025 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 0.1084 | 0.1084 | 0.03209 | 0.03209 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | none | 1.823 | -100.0 | 0.608 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 1.823 | -100.0 | 0.456 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 1.823 | -100.0 | 0.304 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 1.823 | -100.0 | 0.228 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 1.823 | -100.0 | 0.152 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000002114 | 0.004173 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 14270000 | 64430000 | -77.8 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 32210000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000004024 | 0.09628 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.1284 | 0.5135 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.03226 | 0.1284 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000002024 | 0.07298 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.000008048 | 0.1926 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00001610 | 0.3851 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.00003220 | 0.7702 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.03794 | 0.03794 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.03210 | 0.06419 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.03210 | 0.1284 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 0.06420 | 0.2567 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.1284 | 0.5135 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.000002024 | 1 | 0.01976 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000004024 | 1.99 | 0.05210 | 2.64 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.000008048 | 3.98 | 0.1574 | 7.97 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00001610 | 7.95 | 0.3639 | 18.4 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00003220 | 15.9 | 0.8552 | 43.3 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.07298 | 1 | 0.04185 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 0.09628 | 1.32 | 0.1396 | 3.34 |
| lpflow_clkinvkapwr | A=1 | 4 | 0.1926 | 2.64 | 0.2732 | 6.53 |
| lpflow_clkinvkapwr | A=1 | 8 | 0.3851 | 5.28 | 0.5434 | 13 |
| lpflow_clkinvkapwr | A=1 | 16 | 0.7702 | 10.6 | 1.082 | 25.9 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.03209 | 1 | 0.07659 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 0.06419 | 2 | 0.1102 | 1.44 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 0.1284 | 4 | 0.1872 | 2.44 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0004341 | 0.0135 | 0.4008 | 5.23 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.0008355 | 0.026 | 0.1315 | 1.72 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 0.03209 | 1 | 0.07488 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 0.06419 | 2 | 0.1087 | 1.45 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 0.1284 | 4 | 0.1857 | 2.48 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 0.2568 | 8 | 0.3792 | 5.06 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 0.5137 | 16 | 0.7635 | 10.2 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.07437 | 1 | 0.01974 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.07448 | 1 | 0.04538 | 2.3 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.03253 | 0.437 | 0.1347 | 6.83 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 0.06505 | 0.875 | 0.2965 | 15 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 0.1301 | 1.75 | 0.6195 | 31.4 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.07430 | 1 | 0.01316 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.07434 | 1 | 0.02605 | 1.98 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.03225 | 0.434 | 0.07703 | 5.85 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 0.3209 | 4.32 | 0.4561 | 34.7 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 0.6418 | 8.64 | 0.9043 | 68.7 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.07614 | 1 | 0.07357 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 0.1024 | 1.34 | 0.1637 | 2.22 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 0.1666 | 2.19 | 0.2549 | 3.46 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 0.1082 | 1 | 0.1095 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 0.1083 | 1 | 0.1200 | 1.1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 0.1084 | 1 | 0.1434 | 1.31 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.07614 | 1 | 0.07357 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 0.1024 | 1.34 | 0.1637 | 2.22 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 0.1666 | 2.19 | 0.2549 | 3.46 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 0.1082 | 1 | 0.1095 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 0.1083 | 1 | 0.1200 | 1.1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 0.1084 | 1 | 0.1434 | 1.31 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.03794 | 1 | 0.02859 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.06419 | 1.69 | 0.1217 | 4.26 |
| lpflow_clkbufkapwr | A=0 | 4 | 0.1284 | 3.38 | 0.2135 | 7.47 |
| lpflow_clkbufkapwr | A=0 | 8 | 0.2567 | 6.77 | 0.4419 | 15.5 |
| lpflow_clkbufkapwr | A=0 | 16 | 0.5135 | 13.5 | 0.9147 | 32 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.03794 | 1 | 0.02859 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.03210 | 0.846 | 0.1133 | 3.96 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.03210 | 0.846 | 0.2143 | 7.5 |
| lpflow_clkbufkapwr | A=1 | 8 | 0.06420 | 1.69 | 0.4947 | 17.3 |
| lpflow_clkbufkapwr | A=1 | 16 | 0.1284 | 3.38 | 1.096 | 38.3 |
| lpflow_decapkapwr | always | 3 | 0 |  | 1.823 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 1.823 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 1.823 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 1.823 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 1.823 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.0004341 pW) under _4 (0.1284 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _16 (0.1315 pW) under _8 (0.4008 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (0.03253 pW) under _2 (0.07448 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (0.03225 pW) under _2 (0.07434 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (0.03210 pW) under _1 (0.03794 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=0 SLEEP=0 at _8: 0.0135 times the weakest drive here against 5.23 shipped (2.59 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 15.9 | 43.3 | 0.43 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0135 | 5.23 | 2.59 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 1.34 | 2.22 | 0.22 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 1.34 | 2.22 | 0.22 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 38.3 | 1.05 |
