# Leakage findings at ss_n40C_1v60

Run: `python -m utdrip.compare --corner ss_n40C_1v60, 2026-12-21 13:22 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v60.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000005722 | 0 | 0.000005722 |  |  | 0.08864 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.35e-19 A/um, SS 58.1 mV/dec, DIBL 37.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000006025 |
| lpflow_clkinvkapwr_2 | A=1 | 1.231 | 0 | 1.231 |  |  | 1.531 | -19.6 | 4 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.642 |  |  |  | 2.041 | -19.6 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.642 |  |  |  | 2.038 | -19.4 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.4111 |  |  |  | 0.6662 | -38.3 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.4143 |  |  |  | 0.6355 | -34.8 | 3 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 |  |  |  | 0.6278 | -34.6 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.001368 |  |  |  | 0.02003 | -93.2 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9497 |  |  |  | 0.01934 | +4809.5 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9497 |  |  |  | 0.01471 | +6354.6 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 1.642 | 6.566 |  |  | 10.49 | -21.7 | 4 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 1.642 | 6.566 |  |  | 10.48 | -21.7 | 4 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 0.4111 | 1.642 |  |  | 4.258 | -51.8 | 2 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 6.980 | 0.4143 | 6.566 |  |  | 9.081 | -23.1 | 4 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.478 |  |  |  | 1.698 | -13.0 | 4 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.49e-20 A/um, SS 60.6 mV/dec, DIBL 38.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.608 |  |  |  | 0.6617 | +143.0 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.478 |  |  |  | 1.697 | -12.9 | 4 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.49e-20 A/um, SS 60.6 mV/dec, DIBL 38.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.478 |  |  |  | 1.762 | -16.1 | 4 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.49e-20 A/um, SS 60.6 mV/dec, DIBL 38.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.608 |  |  |  | 0.6603 | +143.5 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.608 |  |  |  | 0.6859 | +134.4 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 0.9706 |  | 0.000002876 |  | 0.1262 | +669.1 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000003162 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 0.9706 |  | 0.4104 |  | 0.6235 | +121.5 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 0.9706 |  |  | 0.000002876 | 0.1262 | +669.1 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000003162 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 0.9706 |  |  | 0.4104 | 0.6235 | +121.5 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.306 | 1.306 |  |  | 0.000002876 | 1.141 | +14.5 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000003162 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.381 | 0.9706 |  |  | 0.4104 | 0.6416 | +115.2 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.127 | 2.127 |  |  | 0.000002876 | 2.157 | -1.4 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000003162 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.381 | 0.9708 |  |  | 0.4104 | 0.6820 | +102.5 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1.306 | 1.306 |  | 0.000002876 |  | 1.141 | +14.5 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000003162 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 1.381 | 0.9706 |  | 0.4104 |  | 0.6416 | +115.2 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2.127 | 2.127 |  | 0.000002876 |  | 2.157 | -1.4 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000003162 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 1.381 | 0.9708 |  | 0.4104 |  | 0.6820 | +102.5 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2.127 | 2.127 |  | 0.000002876 |  | 2.154 | -1.3 | 5 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000003162 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 1.381 | 0.9708 |  | 0.4104 |  | 0.6794 | +103.3 | 9 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.4104 | 0.4104 |  |  |  | 0.5622 | -27.0 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4104 |  |  |  | 0.5577 | -26.4 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9498 |  |  |  | 0.03310 | +2769.9 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.9506 | 0.9506 |  |  |  | 0.04724 | +1912.1 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 0.8208 | 0.8208 |  |  |  | 1.049 | -21.8 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.8208 | 0.8208 |  |  |  | 1.046 | -21.5 | 4 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.9500 | 0.9500 |  |  |  | 0.07902 | +1102.3 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.9516 | 0.9516 |  |  |  | 0.08749 | +987.6 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.007969 | 0.007969 |  |  |  | 0.2330 | -96.6 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | unresolved VPWR, zero-gmin VPWR 0.007923 |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 3.283 | 3.283 |  |  |  | 4.089 | -19.7 | 4 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.8222 | 0.8222 |  |  |  | 1.374 | -40.1 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 4.104 | 4.104 |  |  |  | 5.085 | -19.3 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.01587 | 0.01587 |  |  |  | 1.334 | -98.8 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | unresolved VPWR, zero-gmin VPWR 0.01577 |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 6.566 | 6.566 |  |  |  | 8.188 | -19.8 | 4 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 1.644 | 1.644 |  |  |  | 2.791 | -41.1 | 3 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 8.208 | 8.208 |  |  |  | 10.15 | -19.2 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.4104 | 0.4104 |  |  |  | 0.5631 | -27.1 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.4104 | 0.4104 |  |  |  | 0.5619 | -27.0 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 1.899 | 1.899 |  |  |  | 0.02325 | +8068.6 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 1.899 | 1.899 |  |  |  | 0.04890 | +3784.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 1.360 | 1.360 |  |  |  | 0.5732 | +137.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.9497 | 0.9497 |  |  |  | 0.07203 | +1218.4 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 1.360 | 1.360 |  |  |  | 0.6945 | +95.8 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.9497 | 0.9497 |  |  |  | 0.06727 | +1311.7 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.9510 | 0.9510 |  |  |  | 0.04080 | +2230.9 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.57e-21 A/um, SS 60.6 mV/dec, DIBL 28.3 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000002876 | 0 | 0.000002876 |  |  | 0.03321 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.35e-19 A/um, SS 58.1 mV/dec, DIBL 37.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000003158 |
| lpflow_clkinvkapwr_1 | A=1 | 0.9333 | 0 | 0.9333 |  |  | 0.3866 | +141.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 9.81e-21 A/um, SS 60.3 mV/dec, DIBL 42.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.00001144 | 0 | 0.00001144 |  |  | 0.2690 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.35e-19 A/um, SS 58.1 mV/dec, DIBL 37.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001205 |
| lpflow_clkinvkapwr_4 | A=1 | 2.462 | 0 | 2.462 |  |  | 3.049 | -19.3 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00002289 | 0 | 0.00002289 |  |  | 0.6223 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.35e-19 A/um, SS 58.1 mV/dec, DIBL 37.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000002410 |
| lpflow_clkinvkapwr_8 | A=1 | 4.925 | 0 | 4.925 |  |  | 6.093 | -19.2 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00004579 | 0 | 0.00004579 |  |  | 1.462 | -100.0 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.35e-19 A/um, SS 58.1 mV/dec, DIBL 37.2 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000004830 |
| lpflow_clkinvkapwr_16 | A=1 | 9.849 | 0 | 9.849 |  |  | 12.18 | -19.1 | 4 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.4851 | 0 | 0.4851 |  |  | 0.04981 | +873.8 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.4851 | 0 | 0.4851 |  |  | 0.04981 | +873.8 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.07e-20 A/um, SS 60.3 mV/dec, DIBL 42.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 0.8208 | 0 | 0.8208 |  |  | 1.069 | -23.2 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.4104 | 0 | 0.4104 |  |  | 0.6247 | -34.3 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 1.642 | 0 | 1.642 |  |  | 2.087 | -21.3 | 4 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.4104 | 0 | 0.4104 |  |  | 0.7973 | -48.5 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 3.283 | 0 | 3.283 |  |  | 4.198 | -21.8 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 0.8208 | 0 | 0.8208 |  |  | 1.707 | -51.9 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 6.566 | 0 | 6.566 |  |  | 8.448 | -22.3 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 1.642 | 0 | 1.642 |  |  | 3.595 | -54.3 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 7.5e-21 A/um, SS 60.2 mV/dec, DIBL 43.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 2.560 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.57e-16 A/um, SS 68.8 mV/dec, DIBL 8.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 2.560 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.98e-16 A/um, SS 68.3 mV/dec, DIBL 10.7 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 2.560 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.26e-16 A/um, SS 69.9 mV/dec, DIBL 13.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 2.560 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.51e-16 A/um, SS 68.5 mV/dec, DIBL 10.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 2.560 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 9.79e-17 A/um, SS 67.6 mV/dec, DIBL 7.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000002924 | 0.000002924 |  |  |  | 0.005787 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 7.57e-18 A/um, SS 68.3 mV/dec, DIBL 36.1 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 25.6 mV) |
| lpflow_bleeder_1 | SHORT=1 | 37770000 | 37770000 |  |  |  | 120300000 | -68.6 | 2 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 7.57e-18 A/um, SS 68.3 mV/dec, DIBL 36.1 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 84 graded states of every library together: 80.9%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 36.6% | yes |
| section | 28 of 28 | 2 | 57 | 96.6% | no, kit median 96.6% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 59.8% |  |
| named | lpflow_isobufsrc_4 | 4 | 27.2% |  |
| named | lpflow_inputiso1p_1 | 4 | 2451.3% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 22.4% |  |
| named | lpflow_inputisolatch_1 | 6 | 75.3% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 395.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 395.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 64.9% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 51.9% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 64.9% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 51.9% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 52.3% |  |
| section | lpflow_isobufsrc_1 | 4 | 969.6% |  |
| section | lpflow_isobufsrc_2 | 4 | 504.7% |  |
| section | lpflow_isobufsrc_8 | 4 | 29.9% |  |
| section | lpflow_isobufsrc_16 | 4 | 30.4% |  |
| section | lpflow_inputiso0n_1 | 3 | 27.1% | left out here: A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| section | lpflow_inputiso0p_1 | 2 | 1960.8% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the observations stop 15% apart, or only the two settles converge |
| section | lpflow_inputiso1n_1 | 4 | 1265.1% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 120.7% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 59.6% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 59.6% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 59.6% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 873.8% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 28.8% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 34.9% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 36.9% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 38.3% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 84.3% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 4 |
| lpflow_isobufsrc_4 | 4 4 3 3 |
| lpflow_inputiso1p_1 | 3 1 9 9 |
| lpflow_isobufsrckapwr_16 | 4 4 2 4 |
| lpflow_inputisolatch_1 | 4 9 4 4 9 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 6 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 5 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 6 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 5 9 |
| lpflow_lsbuf_lh_isowell_4 | 5 9 |
| lpflow_isobufsrc_1 | 4 4 9 9 |
| lpflow_isobufsrc_2 | 4 4 9 9 |
| lpflow_isobufsrc_8 | 1 4 3 4 |
| lpflow_isobufsrc_16 | 1 4 3 4 |
| lpflow_inputiso0n_1 | 0 4 4 9 |
| lpflow_inputiso0p_1 | 0 0 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 4 |
| lpflow_clkinvkapwr_8 | 1 4 |
| lpflow_clkinvkapwr_16 | 1 4 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 4 3 |
| lpflow_clkbufkapwr_4 | 4 3 |
| lpflow_clkbufkapwr_8 | 4 2 |
| lpflow_clkbufkapwr_16 | 4 2 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.8100 | 0.8100 | 0.6156 |
| lpflow_isobufsrc_4 | 4, 4 positive | 1.345 | 1.345 | 1.027 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.1705 | 0.1705 | 0.5778 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 8.578 | 8.578 | 6.362 |
| lpflow_inputisolatch_1 | 6, 6 positive | 1.194 | 1.194 | 1.543 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.3749 | 0.3749 | 1.176 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.3749 | 0.3749 | 1.176 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.8911 | 0.8911 | 1.344 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 1.419 | 1.419 | 1.754 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.8911 | 0.8911 | 1.344 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 1.419 | 1.419 | 1.754 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 1.417 | 1.417 | 1.754 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.3001 | 0.3001 | 0.6803 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.5654 | 0.5654 | 0.8858 |
| lpflow_isobufsrc_8 | 4, 4 positive | 2.695 | 2.695 | 2.054 |
| lpflow_isobufsrc_16 | 4, 4 positive | 5.617 | 5.617 | 4.109 |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.4163 | 0.4163 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.4368 | 0.4368 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.2187 | 0.2187 | 1.053 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.2099 | 0.2099 | 0.4666 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 1.659 | 1.659 | 1.231 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 3.358 | 3.358 | 2.462 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 6.820 | 6.820 | 4.925 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.04981 | 0.04981 | 0.4851 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.8470 | 0.8470 | 0.6156 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 1.442 | 1.442 | 1.026 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 2.953 | 2.953 | 2.052 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 6.022 | 6.022 | 4.104 |
| lpflow_decapkapwr_3 | none | 2.560 |  | 0 |
| lpflow_decapkapwr_4 | none | 2.560 |  | 0 |
| lpflow_decapkapwr_6 | none | 2.560 |  | 0 |
| lpflow_decapkapwr_8 | none | 2.560 |  | 0 |
| lpflow_decapkapwr_12 | none | 2.560 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 60140000 | 60140000 | 18880000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000005722 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 6.566 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 6.566 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1.642 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 6.566 | 94.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000002876 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.9333 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.00001144 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 2.462 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00002289 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 4.925 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00004579 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 9.849 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.4851 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.4851 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 0.8208 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.4104 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 1.642 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.4104 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 3.283 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 0.8208 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 6.566 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 1.642 | 100.0 | none |

## Plain netlist study

The same states measured on the kit's plain SPICE, which gives no drain and source areas, graded against the same shipped values. The written library never uses it.

CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. Not in the study sample, so not run here: lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrc_2, lpflow_isobufsrc_8, lpflow_isobufsrc_16, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12.

| cell | state | extracted | plain | plain / extracted | plain error (%) | digit | note |
| --- | --- | ---: | ---: | ---: | ---: | :---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000005722 | 0.03201 | 5.59e+03 | -63.9 | 2 |  |
| lpflow_clkinvkapwr_2 | A=1 | 1.231 | 1.279 | 1.04 | -16.5 | 4 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.642 | 1.722 | 1.05 | -15.6 | 4 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1.642 | 1.722 | 1.05 | -15.5 | 4 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.4111 | 0.5551 | 1.35 | -16.7 | 4 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.4143 | 0.6194 | 1.5 | -2.5 | 5 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.4104 | 0.4584 | 1.12 | -27.0 | 4 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.001368 | 0.06444 | 47.1 | +221.7 | 9 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.9497 | 0.9817 | 1.03 | +4974.9 | 9 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.9497 | 0.9817 | 1.03 | +6572.0 | 9 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 8.208 | 8.608 | 1.05 | -17.9 | 4 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8.208 | 8.608 | 1.05 | -17.9 | 4 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.053 | 2.517 | 1.23 | -40.9 | 3 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 6.980 | 7.506 | 1.08 | -17.4 | 4 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.478 | 1.606 | 1.09 | -5.4 | 5 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.608 | 1.735 | 1.08 | +162.2 | 9 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.478 | 1.606 | 1.09 | -5.4 | 5 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.478 | 1.606 | 1.09 | -8.9 | 5 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.608 | 1.735 | 1.08 | +162.8 | 9 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.608 | 1.735 | 1.08 | +153.0 | 9 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.9706 | 1.099 | 1.13 | +770.5 | 9 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.381 | 1.509 | 1.09 | +142.0 | 9 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.9706 | 1.099 | 1.13 | +770.5 | 9 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.381 | 1.509 | 1.09 | +142.0 | 9 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.4104 | 0.4424 | 1.08 | -21.3 | 4 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.4104 | 0.4424 | 1.08 | -20.7 | 4 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.9498 | 0.9978 | 1.05 | +2914.9 | 9 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.9506 | 1.014 | 1.07 | +2046.1 | 9 |  |
| lpflow_clkbufkapwr_1 | A=0 | 0.4851 | 0.5171 | 1.07 | +938.0 | 9 |  |
| lpflow_clkbufkapwr_1 | A=1 | 0.4851 | 0.5171 | 1.07 | +938.0 | 9 |  |
| lpflow_bleeder_1 | SHORT=0 | 0.000002924 | 0.01601 | 5.47e+03 | +176.6 | 9 |  |
| lpflow_bleeder_1 | SHORT=1 | 37770000 | 37770000 | 1 | -68.6 | 2 |  |

Kit median of the plain netlist: 66.2% (extracted: 80.9%).

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ss and 1.6 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.141 | 1.306 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.6416 | 1.381 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.157 | 2.127 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.682 | 1.381 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1.141 | 1.306 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.6416 | 1.381 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2.157 | 2.127 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.682 | 1.381 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2.154 | 2.127 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.6794 | 1.381 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1.049 | 0.8208 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 1.046 | 0.8208 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.07902 | 0.95 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.08749 | 0.9516 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.233 | 0.007969 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 4.089 | 3.283 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 1.374 | 0.8222 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 5.085 | 4.104 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 1.334 | 0.01587 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 8.188 | 6.566 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 2.791 | 1.644 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 10.15 | 8.208 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.5631 | 0.4104 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.5619 | 0.4104 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.02325 | 1.899 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.0489 | 1.899 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.5732 | 1.36 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.07203 | 0.9497 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.6945 | 1.36 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.06727 | 0.9497 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.0408 | 0.951 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 0.03321 | 2.876e-06 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 0.3866 | 0.9333 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 0.269 | 1.144e-05 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 3.049 | 2.462 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 0.6223 | 2.289e-05 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 6.093 | 4.925 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 1.462 | 4.579e-05 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 12.18 | 9.849 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 1.069 | 0.8208 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 0.6247 | 0.4104 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 2.087 | 1.642 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 0.7973 | 0.4104 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 4.198 | 3.283 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 1.707 | 0.8208 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 8.448 | 6.566 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 3.595 | 1.642 | | not swept, not in the study sample |
| lpflow_decapkapwr_3 | always | 2.56 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 2.56 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 2.56 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 2.56 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 2.56 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 0.08864 | 5.722e-06 | 66.1 |  |
| lpflow_clkinvkapwr_2 | A=1 | 1.531 | 1.231 | 66.9 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 2.041 | 1.642 | 52.1 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.038 | 1.642 | 52.4 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.6662 | 0.4111 | 19.6 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.6355 | 0.4143 | 52.0 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.6278 | 0.4104 | 64.5 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.02003 | 0.001368 | 9.0 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.01934 | 0.9497 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.01471 | 0.9497 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 10.49 | 8.208 | 66.5 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 10.48 | 8.208 | 66.7 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 4.258 | 2.053 | 48.1 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 9.081 | 6.98 | 67.0 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.698 | 1.478 | 53.8 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.6617 | 1.608 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.697 | 1.478 | 54.7 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.762 | 1.478 | 55.6 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.6603 | 1.608 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.6859 | 1.608 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.1262 | 0.9706 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.6235 | 1.381 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.1262 | 0.9706 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.6235 | 1.381 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.5622 | 0.4104 | 61.2 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.5577 | 0.4104 | 61.6 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.0331 | 0.9498 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.04724 | 0.9506 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=0 | 0.04981 | 0.4851 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=1 | 0.04981 | 0.4851 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_bleeder_1 | SHORT=0 | 0.005787 | 2.924e-06 | 38.1 |  |
| lpflow_bleeder_1 | SHORT=1 | 1.203e+08 | 3.777e+07 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |

52 graded states of cells outside the study sample were not swept and are left out of the figures below.
18 of 32 states meet their shipped value, at a median of 55.1 C against the corner's -40 C, spread from 9.0 to 67.0 C (quartiles 51.1 and 66.2 C).
Every state taken at 55.1 C would give a kit median of 173.8% over 32 states, against 80.9% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 2.048 | A inverted | 3.285 | -1.237 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.046 | SLEEP inverted | 0.048 | -0.002 | 0.268 | no |  |
| lpflow_inputiso1p_1 | 0.997 | SLEEP inverted | 0.249 | 0.748 | 0.000 | yes | 96.2 |
| lpflow_isobufsrckapwr_16 | 0.004 | SLEEP inverted | 0.161 | -0.157 | 0.268 | no |  |
| lpflow_inputisolatch_1 | 0.223 | D from Q, Q from D | 0.215 | 0.008 | 0.037 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.270 | A inverted | 0.423 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.270 | A inverted | 0.423 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.137 | A inverted | 0.113 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.156 | A inverted | 0.344 | -0.188 | 0.188 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.137 | A inverted | 0.113 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.156 | A inverted | 0.344 | -0.188 | 0.188 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.157 | A inverted | 0.344 | -0.188 | 0.188 | no |  |
| lpflow_isobufsrc_1 | 0.720 | A inverted | 0.356 | 0.365 | 0.279 | yes | 81.8 |
| lpflow_isobufsrc_2 | 0.572 | A inverted | 0.508 | 0.064 | 0.064 | no |  |
| lpflow_isobufsrc_8 | 0.065 | A inverted | 0.369 | -0.304 | 0.268 | no |  |
| lpflow_isobufsrc_16 | 0.069 | A inverted | 0.140 | -0.071 | 0.268 | no |  |
| lpflow_inputiso0n_1 | 0.001 | A from SLEEP_B, SLEEP_B from A | 0.001 | 0.000 | 0.000 | no |  |
| lpflow_inputiso0p_1 | 0.607 | A inverted | 0.047 | 0.560 | 0.145 | yes | 80.9 |
| lpflow_inputiso1n_1 | 0.124 | SLEEP_B inverted | 0.108 | 0.015 | 0.156 | no |  |
| lpflow_clkinvkapwr_1 | 2.223 | A inverted | 3.289 | -1.066 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.139 | A inverted | 3.194 | -1.054 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 2.171 | A inverted | 3.162 | -0.991 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 2.206 | A inverted | 3.127 | -0.921 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.034 | A inverted | 0.267 | -0.233 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.092 | A inverted | 0.510 | -0.418 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.106 | A inverted | 0.496 | -0.391 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.115 | A inverted | 0.487 | -0.371 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.397 | SHORT inverted | 11.714 | -10.318 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.249 against 0.997 as shipped; the kit median with it is 96.2%.
- lpflow_isobufsrc_1: A inverted scores 0.356 against 0.720 as shipped; the kit median with it is 81.8%.
- lpflow_inputiso0p_1: A inverted scores 0.047 against 0.607 as shipped; the kit median with it is 80.9%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.9706 | 0.9706 | 0.000002876 | 0.000002876 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 1.381 | 1.381 | 0.4104 | 0.4104 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 1.306 | 1.306 | 0.000002876 | 0.000002876 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 1.381 | 1.381 | 0.4104 | 0.4104 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 2.127 | 2.127 | 0.000002876 | 0.000002876 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 1.381 | 1.381 | 0.4104 | 0.4104 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 2.560 | -100.0 | 0.853 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 2.560 | -100.0 | 0.64 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 2.560 | -100.0 | 0.427 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 2.560 | -100.0 | 0.32 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 2.560 | -100.0 | 0.213 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000002924 | 0.005787 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 37770000 | 120300000 | -68.6 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 60140000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000005722 | 1.231 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 1.642 | 6.566 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.4111 | 1.642 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000002876 | 0.9333 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.00001144 | 2.462 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00002289 | 4.925 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.00004579 | 9.849 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.4851 | 0.4851 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.4104 | 0.8208 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.4104 | 1.642 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 0.8208 | 3.283 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 1.642 | 6.566 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.000002876 | 1 | 0.03321 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000005722 | 1.99 | 0.08864 | 2.67 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.00001144 | 3.98 | 0.2690 | 8.1 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00002289 | 7.96 | 0.6223 | 18.7 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00004579 | 15.9 | 1.462 | 44 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.9333 | 1 | 0.3866 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 1.231 | 1.32 | 1.531 | 3.96 |
| lpflow_clkinvkapwr | A=1 | 4 | 2.462 | 2.64 | 3.049 | 7.89 |
| lpflow_clkinvkapwr | A=1 | 8 | 4.925 | 5.28 | 6.093 | 15.8 |
| lpflow_clkinvkapwr | A=1 | 16 | 9.849 | 10.6 | 12.18 | 31.5 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.4104 | 1 | 0.5622 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 0.8208 | 2 | 1.049 | 1.87 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 1.642 | 4 | 2.041 | 3.63 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.007969 | 0.0194 | 0.2330 | 0.414 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.01587 | 0.0387 | 1.334 | 2.37 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 0.4104 | 1 | 0.5577 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 0.8208 | 2 | 1.046 | 1.88 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 1.642 | 4 | 2.038 | 3.65 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 3.283 | 8 | 4.089 | 7.33 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 6.566 | 16 | 8.188 | 14.7 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.9498 | 1 | 0.03310 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.9500 | 1 | 0.07902 | 2.39 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.4111 | 0.433 | 0.6662 | 20.1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 0.8222 | 0.866 | 1.374 | 41.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 1.644 | 1.73 | 2.791 | 84.3 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.9506 | 1 | 0.04724 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.9516 | 1 | 0.08749 | 1.85 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.4143 | 0.436 | 0.6355 | 13.5 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 4.104 | 4.32 | 5.085 | 108 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 8.208 | 8.63 | 10.15 | 215 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.9706 | 1 | 0.1262 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 1.306 | 1.35 | 1.141 | 9.04 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.127 | 2.19 | 2.157 | 17.1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 1.381 | 1 | 0.6235 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 1.381 | 1 | 0.6416 | 1.03 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1.381 | 1 | 0.6820 | 1.09 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.9706 | 1 | 0.1262 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 1.306 | 1.35 | 1.141 | 9.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.127 | 2.19 | 2.157 | 17.1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 1.381 | 1 | 0.6235 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 1.381 | 1 | 0.6416 | 1.03 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1.381 | 1 | 0.6820 | 1.09 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.4851 | 1 | 0.04981 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.8208 | 1.69 | 1.069 | 21.5 |
| lpflow_clkbufkapwr | A=0 | 4 | 1.642 | 3.38 | 2.087 | 41.9 |
| lpflow_clkbufkapwr | A=0 | 8 | 3.283 | 6.77 | 4.198 | 84.3 |
| lpflow_clkbufkapwr | A=0 | 16 | 6.566 | 13.5 | 8.448 | 170 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.4851 | 1 | 0.04981 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.4104 | 0.846 | 0.6247 | 12.5 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.4104 | 0.846 | 0.7973 | 16 |
| lpflow_clkbufkapwr | A=1 | 8 | 0.8208 | 1.69 | 1.707 | 34.3 |
| lpflow_clkbufkapwr | A=1 | 16 | 1.642 | 3.38 | 3.595 | 72.2 |
| lpflow_decapkapwr | always | 3 | 0 |  | 2.560 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 2.560 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 2.560 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 2.560 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 2.560 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.007969 pW) under _4 (1.642 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.2330 pW) under _4 (2.041 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (0.4111 pW) under _2 (0.9500 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (0.4143 pW) under _2 (0.9516 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (0.4104 pW) under _1 (0.4851 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=0 SLEEP=0 at _16: 0.0387 times the weakest drive here against 2.37 shipped (1.79 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 2 | 1.32 | 3.96 | 0.48 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.0387 | 2.37 | 1.79 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.19 | 17.1 | 0.89 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.19 | 17.1 | 0.89 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 72.2 | 1.33 |
