# Leakage findings at ss_n40C_1v40

Run: `python -m utdrip.compare --corner ss_n40C_1v40, 2026-12-21 13:23 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v40.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000004338 | 0 | 0.000004338 |  |  | 0.05821 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.42e-19 A/um, SS 57.8 mV/dec, DIBL 39.8 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000004176 |
| lpflow_clkinvkapwr_2 | A=1 | 0.1710 | 0 | 0.1710 |  |  | 0.2365 | -27.7 | 4 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 0.2280 | 0.2280 |  |  |  | 0.3161 | -27.9 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.2280 | 0.2280 |  |  |  | 0.3144 | -27.5 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.05747 | 0.05747 |  |  |  | 0.1779 | -67.7 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.05730 | 0.05730 |  |  |  | 0.1162 | -50.7 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 |  |  |  | 0.1550 | -63.2 | 2 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.0001560 | 0.0001560 |  |  |  | 0.01414 | -98.9 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 3.32 mV) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.1319 | 0.1319 |  |  |  | 0.01296 | +918.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 |  |  |  | 0.01033 | +1176.7 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1.140 | 0.2280 | 0.9118 |  |  | 1.765 | -35.4 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.140 | 0.2280 | 0.9118 |  |  | 1.763 | -35.4 | 3 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 0.2854 | 0.05747 | 0.2280 |  |  | 1.509 | -81.1 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 0.9691 | 0.05730 | 0.9118 |  |  | 1.565 | -38.1 | 3 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed, level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: stored level lost: Q at 0.6194 V, expected 1.4 V; settle_low: stored level lost: Q at 0.6194 V, expected 1.4 V; settle_high: stored level lost: Q at 0.6194 V, expected 1.4 V, level kept in 2 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed, level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 0.2052 | 0.2052 |  |  |  | 0.3482 | -41.1 | 3 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.27e-20 A/um, SS 60.6 mV/dec, DIBL 40.7 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.2233 | 0.2233 |  |  |  | 0.1398 | +59.7 | 8 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.2233 | 0.2233 |  |  |  | 0.1419 | +57.4 | 8 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.1350 | 0.1350 |  | 0.000002182 |  | 0.08221 | +64.2 | 8 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002219 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.1920 | 0.1350 |  | 0.05699 |  | 0.1497 | +28.3 | 6 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.1350 | 0.1350 |  |  | 0.000002182 | 0.08221 | +64.2 | 8 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002219 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1920 | 0.1350 |  |  | 0.05699 | 0.1497 | +28.3 | 6 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.1816 | 0.1816 |  |  | 0.000002182 | 0.2364 | -23.2 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002219 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.1921 | 0.1351 |  |  | 0.05699 | 0.1615 | +18.9 | 6 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.2956 | 0.2956 |  |  | 0.000002182 | 0.3918 | -24.6 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000002219 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.1922 | 0.1352 |  |  | 0.05699 | 0.1877 | +2.4 | 5 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 0.1816 | 0.1816 |  | 0.000002182 |  | 0.2364 | -23.2 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002219 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.1921 | 0.1351 |  | 0.05699 |  | 0.1615 | +18.9 | 6 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 0.2956 | 0.2956 |  | 0.000002182 |  | 0.3918 | -24.6 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002219 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.1922 | 0.1352 |  | 0.05699 |  | 0.1877 | +2.4 | 5 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 0.2956 | 0.2956 |  | 0.000002182 |  | 0.3898 | -24.2 | 4 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000002219 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.1922 | 0.1352 |  | 0.05699 |  | 0.1857 | +3.5 | 5 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.05699 | 0.05699 |  |  |  | 0.1125 | -49.3 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.05699 | 0.05699 |  |  |  | 0.1104 | -48.4 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.1320 | 0.1320 |  |  |  | 0.02196 | +501.1 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.1319 | 0.1319 |  |  |  | 0.01586 | +732.1 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 0.1140 | 0.1140 |  |  |  | 0.1767 | -35.5 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.1140 | 0.1140 |  |  |  | 0.1749 | -34.8 | 3 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.1321 | 0.1321 |  |  |  | 0.05088 | +159.7 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.1320 | 0.1320 |  |  |  | 0.03115 | +323.8 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.0007536 | 0.0007537 |  |  |  | 0.4375 | -99.8 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 4 mV) |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 0.4560 | 0.4560 |  |  |  | 0.6388 | -28.6 | 4 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.1149 | 0.1149 |  |  |  | 0.3857 | -70.2 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 0.5699 | 0.5699 |  |  |  | 0.7774 | -26.7 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail no accepted observation; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_high: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 0.9120 | 0.9120 |  |  |  | 1.281 | -28.8 | 4 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 0.2299 | 0.2299 |  |  |  | 0.8009 | -71.3 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 1.140 | 1.140 |  |  |  | 1.546 | -26.3 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.05699 | 0.05699 |  |  |  | 0.1133 | -49.7 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.2638 | 0.2638 |  |  |  | 0.01571 | +1578.6 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_high: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.2638 | 0.2638 |  |  |  | 0.03275 | +705.3 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.1888 | 0.1888 |  |  |  | 0.1188 | +59.0 | 8 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.1319 | 0.1319 |  |  |  | 0.04735 | +178.6 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.1889 | 0.1889 |  |  |  | 0.1972 | -4.2 | 5 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.1319 | 0.1319 |  |  |  | 0.04466 | +195.4 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.1320 | 0.1320 |  |  |  | 0.02669 | +394.6 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.43e-21 A/um, SS 60.6 mV/dec, DIBL 29.5 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000002182 | 0 | 0.000002182 |  |  | 0.02202 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.42e-19 A/um, SS 57.8 mV/dec, DIBL 39.8 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000002216 |
| lpflow_clkinvkapwr_1 | A=1 | 0.1296 | 0 | 0.1296 |  |  | 0.06643 | +95.1 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 8.5e-21 A/um, SS 60.3 mV/dec, DIBL 45.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.000008675 | 0 | 0.000008675 |  |  | 0.1760 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.42e-19 A/um, SS 57.8 mV/dec, DIBL 39.8 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000008352 |
| lpflow_clkinvkapwr_4 | A=1 | 0.3419 | 0 | 0.3419 |  |  | 0.4658 | -26.6 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00001735 | 0 | 0.00001735 |  |  | 0.4071 | -100.0 | 1 | X19 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.42e-19 A/um, SS 57.8 mV/dec, DIBL 39.8 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001670 |
| lpflow_clkinvkapwr_8 | A=1 | 0.6838 | 0 | 0.6838 |  |  | 0.9282 | -26.3 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00003471 | 0 | 0.00003471 |  |  | 0.9567 | -100.0 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.42e-19 A/um, SS 57.8 mV/dec, DIBL 39.8 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000003350 |
| lpflow_clkinvkapwr_16 | A=1 | 1.368 | 0 | 1.368 |  |  | 1.852 | -26.1 | 4 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.06737 | 0 | 0.06737 |  |  | 0.03204 | +110.2 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.06737 | 0 | 0.06737 |  |  | 0.03204 | +110.2 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 9.27e-21 A/um, SS 60.3 mV/dec, DIBL 44.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 0.1140 | 0 | 0.1140 |  |  | 0.1896 | -39.9 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.05699 | 0 | 0.05699 |  |  | 0.1535 | -62.9 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 0.2279 | 0 | 0.2279 |  |  | 0.3456 | -34.0 | 3 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.05699 | 0 | 0.05699 |  |  | 0.2665 | -78.6 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 0.4559 | 0 | 0.4559 |  |  | 0.7079 | -35.6 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 0.1140 | 0 | 0.1140 |  |  | 0.6068 | -81.2 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 0.9118 | 0 | 0.9118 |  |  | 1.450 | -37.1 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 0.2280 | 0 | 0.2280 |  |  | 1.333 | -82.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 6.53e-21 A/um, SS 60.2 mV/dec, DIBL 46.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 1.960 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.52e-16 A/um, SS 68.8 mV/dec, DIBL 9.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 1.960 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.9e-16 A/um, SS 68.3 mV/dec, DIBL 11.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 1.960 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.13e-16 A/um, SS 69.9 mV/dec, DIBL 14.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 1.960 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.45e-16 A/um, SS 68.5 mV/dec, DIBL 11.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 1.960 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 9.48e-17 A/um, SS 67.6 mV/dec, DIBL 8.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000002266 | 0.000002266 |  |  |  | 0.004475 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 6.23e-18 A/um, SS 68.1 mV/dec, DIBL 38.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 24.6 mV) |
| lpflow_bleeder_1 | SHORT=1 | 17950000 | 17950000 |  |  |  | 74250000 | -75.8 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 6.23e-18 A/um, SS 68.1 mV/dec, DIBL 38.5 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 79 graded states of every library together: 59.7%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 57.0% | no, kit median 57.0% over the 50% limit |
| section | 28 of 28 | 3 | 53 | 64.2% | no, kit median 64.2% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 63.9% |  |
| named | lpflow_isobufsrc_4 | 4 | 39.3% |  |
| named | lpflow_inputiso1p_1 | 4 | 508.6% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 36.7% |  |
| named | lpflow_inputisolatch_1 | 3 | 57.4% | left out here: D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 and D=0 SLEEP_B=1 Q=0 fail their screen: op, settle_low and settle_high of the hold state with Q=1 lose Q (0.619 V), and the observations of the other two spread by 17% and 12% on VPWR |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 46.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 46.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 21.0% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 13.5% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 21.0% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 13.5% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 13.8% |  |
| section | lpflow_isobufsrc_1 | 4 | 275.2% |  |
| section | lpflow_isobufsrc_2 | 4 | 97.6% |  |
| section | lpflow_isobufsrc_8 | 4 | 49.4% |  |
| section | lpflow_isobufsrc_16 | 3 | 28.8% | left out here: A=0 SLEEP=0 fails its screen: no observation converges |
| section | lpflow_inputiso0n_1 | 2 | 814.2% | left out here: A=0 SLEEP_B=0 and A=1 SLEEP_B=0 fail their screen: of the first only the two settles converge, and the four observations of the second spread from 2.70e-18 to 3.77e-18 A on VPWR |
| section | lpflow_inputiso0p_1 | 2 | 382.1% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 4.40e-18 to 5.53e-18 A on VPWR, and of the second only settle_low converges |
| section | lpflow_inputiso1n_1 | 4 | 187.0% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 97.5% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 63.3% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 63.2% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 63.1% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 110.2% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 51.4% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 56.3% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 58.4% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 60.0% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 87.9% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 4 |
| lpflow_isobufsrc_4 | 4 4 2 2 |
| lpflow_inputiso1p_1 | 2 1 9 9 |
| lpflow_isobufsrckapwr_16 | 3 3 1 3 |
| lpflow_inputisolatch_1 | 0 0 0 3 8 8 |
| lpflow_lsbuf_lh_isowell_tap_1 | 8 6 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 8 6 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 4 6 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 4 5 |
| lpflow_lsbuf_lh_isowell_tap_2 | 4 6 |
| lpflow_lsbuf_lh_isowell_tap_4 | 4 5 |
| lpflow_lsbuf_lh_isowell_4 | 4 5 |
| lpflow_isobufsrc_1 | 3 3 9 9 |
| lpflow_isobufsrc_2 | 3 3 9 9 |
| lpflow_isobufsrc_8 | 1 4 1 4 |
| lpflow_isobufsrc_16 | 0 4 1 4 |
| lpflow_inputiso0n_1 | 0 3 0 9 |
| lpflow_inputiso0p_1 | 0 0 9 8 |
| lpflow_inputiso1n_1 | 9 5 9 9 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.1473 | 0.1474 | 0.08548 |
| lpflow_isobufsrc_4 | 4, 4 positive | 0.2312 | 0.2311 | 0.1427 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.04812 | 0.04811 | 0.08025 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 1.650 | 1.650 | 0.8835 |
| lpflow_inputisolatch_1 | 6, 6 positive | 0.2307 | 0.2307 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.1160 | 0.1160 | 0.1635 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.1160 | 0.1160 | 0.1635 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.1989 | 0.1990 | 0.1868 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 0.2897 | 0.2898 | 0.2439 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.1989 | 0.1990 | 0.1868 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 0.2897 | 0.2898 | 0.2439 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 0.2878 | 0.2878 | 0.2439 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.06516 | 0.06518 | 0.09447 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.1084 | 0.1084 | 0.1230 |
| lpflow_isobufsrc_8 | 4, 4 positive | 0.5599 | 0.5599 | 0.2854 |
| lpflow_isobufsrc_16 | 4, 4 positive | 1.122 | 1.122 |  |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.08150 | 0.08149 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.09413 | 0.09411 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.07897 | 0.07897 | 0.1462 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.04422 | 0.04422 | 0.06480 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 0.3209 | 0.3209 | 0.1710 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 0.6677 | 0.6676 | 0.3419 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 1.404 | 1.404 | 0.6839 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.03204 | 0.03204 | 0.06737 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.1715 | 0.1716 | 0.08548 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 0.3060 | 0.3060 | 0.1425 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 0.6574 | 0.6573 | 0.2849 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 1.391 | 1.391 | 0.5699 |
| lpflow_decapkapwr_3 | none | 1.960 |  | 0 |
| lpflow_decapkapwr_4 | none | 1.960 |  | 0 |
| lpflow_decapkapwr_6 | none | 1.960 |  | 0 |
| lpflow_decapkapwr_8 | none | 1.960 |  | 0 |
| lpflow_decapkapwr_12 | none | 1.960 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 37120000 | 37120000 | 8974000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000004338 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 0.1710 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.9118 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.9118 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.2280 | 79.9 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.9118 | 94.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000002182 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.1296 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.000008675 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 0.3419 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00001735 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 0.6838 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00003471 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 1.368 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.06737 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.06737 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 0.1140 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.05699 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 0.2279 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.05699 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 0.4559 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 0.1140 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 0.9118 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 0.2280 | 100.0 | none |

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
| lpflow_clkinvkapwr_2 | 1.993 | A inverted | 2.602 | -0.609 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.084 | SLEEP inverted | 0.083 | 0.001 | 0.267 | no |  |
| lpflow_inputiso1p_1 | 0.770 | SLEEP inverted | 0.250 | 0.520 | 0.000 | yes | 59.7 |
| lpflow_isobufsrckapwr_16 | 0.009 | SLEEP inverted | 0.001 | 0.008 | 0.268 | no |  |
| lpflow_inputisolatch_1 | 0.007 | D from Q, Q from D | 0.007 | 0.000 | 0.000 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.054 | A inverted | 0.207 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.054 | A inverted | 0.207 | -0.153 | 0.153 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.095 | A inverted | 0.071 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.066 | A inverted | 0.253 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.095 | A inverted | 0.071 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.066 | A inverted | 0.253 | -0.187 | 0.187 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.068 | A inverted | 0.255 | -0.187 | 0.187 | no |  |
| lpflow_isobufsrc_1 | 0.537 | A inverted | 0.172 | 0.365 | 0.279 | yes | 59.7 |
| lpflow_isobufsrc_2 | 0.302 | A inverted | 0.238 | 0.064 | 0.064 | no |  |
| lpflow_isobufsrc_8 | 0.195 | A inverted | 0.265 | -0.070 | 0.267 | no |  |
| lpflow_isobufsrc_16 | 0.015 | SLEEP inverted | 0.127 | -0.112 | 0.333 | no |  |
| lpflow_inputiso0n_1 | 0.762 | A inverted | 0.096 | 0.665 | 0.253 | yes | 62.9 |
| lpflow_inputiso0p_1 | 0.352 | A inverted | 0.011 | 0.341 | 0.145 | yes | 62.9 |
| lpflow_inputiso1n_1 | 0.125 | SLEEP_B inverted | 0.112 | 0.013 | 0.156 | no |  |
| lpflow_clkinvkapwr_1 | 2.147 | A inverted | 2.627 | -0.480 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.086 | A inverted | 2.509 | -0.423 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 2.119 | A inverted | 2.477 | -0.358 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 2.154 | A inverted | 2.441 | -0.287 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.105 | A inverted | 0.196 | -0.092 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.245 | A inverted | 0.357 | -0.113 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.268 | A inverted | 0.334 | -0.067 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.283 | A inverted | 0.319 | -0.037 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.339 | SHORT inverted | 11.559 | -10.220 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.250 against 0.770 as shipped; the kit median with it is 59.7%.
- lpflow_isobufsrc_1: A inverted scores 0.172 against 0.537 as shipped; the kit median with it is 59.7%.
- lpflow_inputiso0n_1: A inverted scores 0.096 against 0.762 as shipped; the kit median with it is 62.9%.
- lpflow_inputiso0p_1: A inverted scores 0.011 against 0.352 as shipped; the kit median with it is 62.9%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.1497 | 0.192 | VPWR | 0.135 | -9.8 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.1497 | 0.192 | VPWR | 0.135 | -9.8 |

2 of 79 graded states match one rail. Graded against that rail where one matches, the kit median would be 59.7%, against 59.7% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.1350 | 0.1350 | 0.000002182 | 0.000002182 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 0.1920 | 0.1920 | 0.05699 | 0.05699 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 0.1816 | 0.1816 | 0.000002182 | 0.000002182 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 0.1921 | 0.1921 | 0.05699 | 0.05699 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 0.2956 | 0.2956 | 0.000002182 | 0.000002182 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 0.1922 | 0.1922 | 0.05699 | 0.05699 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 1.960 | -100.0 | 0.653 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 1.960 | -100.0 | 0.49 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 1.960 | -100.0 | 0.327 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 1.960 | -100.0 | 0.245 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 1.960 | -100.0 | 0.163 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000002266 | 0.004475 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 17950000 | 74250000 | -75.8 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 37120000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000004338 | 0.1710 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.2280 | 0.9118 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.05730 | 0.2280 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000002182 | 0.1296 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.000008675 | 0.3419 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00001735 | 0.6838 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.00003471 | 1.368 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.06737 | 0.06737 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.05699 | 0.1140 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.05699 | 0.2279 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 0.1140 | 0.4559 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.2280 | 0.9118 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.000002182 | 1 | 0.02202 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000004338 | 1.99 | 0.05821 | 2.64 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.000008675 | 3.98 | 0.1760 | 7.99 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00001735 | 7.95 | 0.4071 | 18.5 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00003471 | 15.9 | 0.9567 | 43.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.1296 | 1 | 0.06643 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 0.1710 | 1.32 | 0.2365 | 3.56 |
| lpflow_clkinvkapwr | A=1 | 4 | 0.3419 | 2.64 | 0.4658 | 7.01 |
| lpflow_clkinvkapwr | A=1 | 8 | 0.6838 | 5.28 | 0.9282 | 14 |
| lpflow_clkinvkapwr | A=1 | 16 | 1.368 | 10.6 | 1.852 | 27.9 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.05699 | 1 | 0.1125 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 0.1140 | 2 | 0.1767 | 1.57 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 0.2280 | 4 | 0.3161 | 2.81 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0007536 | 0.0132 | 0.4375 | 3.89 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 |  |  |  |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 0.05699 | 1 | 0.1104 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 0.1140 | 2 | 0.1749 | 1.58 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 0.2280 | 4 | 0.3144 | 2.85 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 0.4560 | 8 | 0.6388 | 5.79 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 0.9120 | 16 | 1.281 | 11.6 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.1320 | 1 | 0.02196 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.1321 | 1 | 0.05088 | 2.32 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.05747 | 0.435 | 0.1779 | 8.1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 0.1149 | 0.871 | 0.3857 | 17.6 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 0.2299 | 1.74 | 0.8009 | 36.5 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.1319 | 1 | 0.01586 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.1320 | 1 | 0.03115 | 1.96 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.05730 | 0.434 | 0.1162 | 7.33 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 0.5699 | 4.32 | 0.7774 | 49 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 1.140 | 8.64 | 1.546 | 97.5 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.1350 | 1 | 0.08221 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 0.1816 | 1.35 | 0.2364 | 2.88 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 0.2956 | 2.19 | 0.3918 | 4.77 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 0.1920 | 1 | 0.1497 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 0.1921 | 1 | 0.1615 | 1.08 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 0.1922 | 1 | 0.1877 | 1.25 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.1350 | 1 | 0.08221 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 0.1816 | 1.35 | 0.2364 | 2.88 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 0.2956 | 2.19 | 0.3918 | 4.77 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 0.1920 | 1 | 0.1497 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 0.1921 | 1 | 0.1615 | 1.08 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 0.1922 | 1 | 0.1877 | 1.25 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.06737 | 1 | 0.03204 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.1140 | 1.69 | 0.1896 | 5.92 |
| lpflow_clkbufkapwr | A=0 | 4 | 0.2279 | 3.38 | 0.3456 | 10.8 |
| lpflow_clkbufkapwr | A=0 | 8 | 0.4559 | 6.77 | 0.7079 | 22.1 |
| lpflow_clkbufkapwr | A=0 | 16 | 0.9118 | 13.5 | 1.450 | 45.3 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.06737 | 1 | 0.03204 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.05699 | 0.846 | 0.1535 | 4.79 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.05699 | 0.846 | 0.2665 | 8.32 |
| lpflow_clkbufkapwr | A=1 | 8 | 0.1140 | 1.69 | 0.6068 | 18.9 |
| lpflow_clkbufkapwr | A=1 | 16 | 0.2280 | 3.38 | 1.333 | 41.6 |
| lpflow_decapkapwr | always | 3 | 0 |  | 1.960 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 1.960 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 1.960 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 1.960 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 1.960 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.0007536 pW) under _4 (0.2280 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (0.05747 pW) under _2 (0.1321 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (0.05730 pW) under _2 (0.1320 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (0.05699 pW) under _1 (0.06737 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=0 SLEEP=0 at _8: 0.0132 times the weakest drive here against 3.89 shipped (2.47 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 15.9 | 43.4 | 0.44 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0132 | 3.89 | 2.47 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.19 | 4.77 | 0.34 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.19 | 4.77 | 0.34 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 41.6 | 1.09 |
