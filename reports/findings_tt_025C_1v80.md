# Leakage findings at tt_025C_1v80

Run: `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:22 UTC`

We grade the state leakage measured in ngspice (build/states/tt_025C_1v80.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.1094 | 0 | 0.1094 |  |  | 0.6400 | -82.9 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.19e-14 A/um, SS 85.0 mV/dec, DIBL 47.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 8.121 | 0 | 8.121 |  |  | 7.180 | +13.1 | 6 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.03 |  |  |  | 4.105 | +168.8 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.01 |  |  |  | 0.4812 | +2187.0 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.341 |  |  |  | 12.88 | -66.3 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.208 |  |  |  | 11.56 | -72.2 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.817 |  |  |  | 5.249 | -46.3 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.3534 |  |  |  | 0.6548 | -46.0 | 3 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.257 |  |  |  | 1.145 | +271.8 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.254 |  |  |  | 0.3472 | +1125.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 11.03 | 43.53 |  |  | 14.58 | +274.2 | 9 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 54.53 | 11.01 | 43.53 |  |  | 10.96 | +397.7 | 9 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 16.04 | 4.341 | 11.70 |  |  | 27.04 | -40.7 | 3 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 3.208 | 43.53 |  |  | 22.03 | +112.1 | 9 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.087 |  |  |  | 10.17 | -20.5 | 4 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.220 | 7.220 |  |  |  | 3.479 | +107.5 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.075 |  |  |  | 10.21 | -20.9 | 4 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.156 |  |  |  | 10.52 | -22.5 | 4 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.217 |  |  |  | 3.234 | +123.2 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.177 |  |  |  | 4.077 | +76.0 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.286 |  | 0.05523 |  | 4.011 | +58.1 | 8 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 6.91e-15 A/um, SS 77.5 mV/dec, DIBL 47.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 6.286 |  | 2.708 |  | 12.89 | -30.2 | 3 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.286 |  |  | 0.05523 | 4.011 | +58.1 | 8 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 6.91e-15 A/um, SS 77.5 mV/dec, DIBL 47.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 6.286 |  |  | 2.708 | 12.89 | -30.2 | 3 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 9.122 | 9.067 |  |  | 0.05523 | 7.254 | +25.8 | 6 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 9.197 | 6.489 |  |  | 2.708 | 13.39 | -31.3 | 3 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 14.54 | 14.48 |  |  | 0.05523 | 7.984 | +82.1 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 9.605 | 6.897 |  |  | 2.708 | 14.49 | -33.7 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 9.122 | 9.067 |  | 0.05523 |  | 7.254 | +25.8 | 6 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 9.197 | 6.489 |  | 2.708 |  | 13.39 | -31.3 | 3 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 14.54 | 14.48 |  | 0.05523 |  | 7.984 | +82.1 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 9.605 | 6.897 |  | 2.708 |  | 14.49 | -33.7 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 14.54 | 14.48 |  | 0.05523 |  | 7.981 | +82.1 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 9.605 | 6.897 |  | 2.708 |  | 14.49 | -33.7 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.763 | 2.763 |  |  |  | 3.987 | -30.7 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.756 |  |  |  | 0.5469 | +403.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.461 |  |  |  | 1.539 | +189.9 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 4.178 | 4.178 |  |  |  | 2.647 | +57.9 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 5.469 | 5.469 |  |  |  | 3.908 | +40.0 | 7 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 5.456 | 5.456 |  |  |  | 0.4672 | +1067.8 | 9 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 4.869 | 4.869 |  |  |  | 3.900 | +24.9 | 6 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 4.303 | 4.303 |  |  |  | 4.592 | -6.3 | 5 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 1.406 | 1.406 |  |  |  | 4.185 | -66.4 | 2 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 22.01 | 22.01 |  |  |  | 4.925 | +346.9 | 9 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 8.680 | 8.680 |  |  |  | 16.90 | -48.6 | 3 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 27.07 | 27.07 |  |  |  | 12.71 | +113.0 | 9 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 2.811 | 2.811 |  |  |  | 6.960 | -59.6 | 2 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 1.74e-13 A/um, SS 88.6 mV/dec, DIBL 49.3 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 44.01 | 44.01 |  |  |  | 72.28 | -39.1 | 3 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 17.36 | 17.36 |  |  |  | 27.36 | -36.5 | 3 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 54.14 | 54.14 |  |  |  | 14.77 | +266.6 | 9 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 2.713 | 2.713 |  |  |  | 2.844 | -4.6 | 5 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 2.763 | 2.763 |  |  |  | 3.172 | -12.9 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 2.750 | 2.750 |  |  |  | 3.170 | -13.2 | 4 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 8.309 | 8.309 |  |  |  | 1.474 | +463.7 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 2.805 | 2.805 |  |  |  | 6.424 | -56.3 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 6.765 | 6.765 |  |  |  | 6.645 | +1.8 | 5 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 8.364 | 8.364 |  |  |  | 1.173 | +613.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 6.815 | 6.815 |  |  |  | 6.957 | -2.0 | 5 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 4.313 | 4.313 |  |  |  | 1.560 | +176.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 6.870 | 6.870 |  |  |  | 9.111 | -24.6 | 4 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 4.309 | 4.309 |  |  |  | 0.7476 | +476.4 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 4.406 | 4.406 |  |  |  | 2.883 | +52.8 | 8 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.62e-15 A/um, SS 77.5 mV/dec, DIBL 33.2 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.05522 | 0 | 0.05522 |  |  | 0.2364 | -76.6 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.19e-14 A/um, SS 85.0 mV/dec, DIBL 47.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 5.297 | 0 | 5.297 |  |  | 2.899 | +82.7 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 6.23e-15 A/um, SS 77.5 mV/dec, DIBL 48.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.2188 | 0 | 0.2188 |  |  | 1.895 | -88.5 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.19e-14 A/um, SS 85.0 mV/dec, DIBL 47.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 16.24 | 0 | 16.24 |  |  | 6.342 | +156.1 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.4376 | 0 | 0.4376 |  |  | 4.330 | -89.9 | 1 | X19 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.19e-14 A/um, SS 85.0 mV/dec, DIBL 47.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 32.48 | 0 | 32.48 |  |  | 9.454 | +243.6 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.8756 | 0 | 0.8756 |  |  | 10.02 | -91.3 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 7.19e-14 A/um, SS 85.0 mV/dec, DIBL 47.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 64.96 | 0 | 64.96 |  |  | 12.80 | +407.5 | 9 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 2.750 | 0 | 2.750 |  |  | 1.181 | +132.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 6.91e-15 A/um, SS 77.5 mV/dec, DIBL 47.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 2.750 | 0 | 2.750 |  |  | 1.181 | +132.9 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 6.91e-15 A/um, SS 77.5 mV/dec, DIBL 47.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 5.469 | 0 | 5.469 |  |  | 4.648 | +17.7 | 6 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 2.817 | 0 | 2.817 |  |  | 3.659 | -23.0 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 10.88 | 0 | 10.88 |  |  | 4.876 | +123.2 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 2.927 | 0 | 2.927 |  |  | 4.325 | -32.3 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 21.76 | 0 | 21.76 |  |  | 6.866 | +217.0 | 9 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 5.851 | 0 | 5.851 |  |  | 7.514 | -22.1 | 4 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 43.53 | 0 | 43.53 |  |  | 10.48 | +315.4 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 11.70 | 0 | 11.70 |  |  | 14.17 | -17.4 | 4 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.57e-15 A/um, SS 77.5 mV/dec, DIBL 50.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.240 | -100.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 0.87/0.59; Ioff 7.36e-19 A/um, SS 79.0 mV/dec, DIBL 4.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.240 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.06e-13 A/um, SS 86.4 mV/dec, DIBL 11.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.240 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 1.22e-13 A/um, SS 89.4 mV/dec, DIBL 12.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.240 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 8.01e-14 A/um, SS 87.4 mV/dec, DIBL 10.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.240 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 4.78e-14 A/um, SS 86.1 mV/dec, DIBL 7.9 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.002708 | 0.002708 |  |  |  | 0.01581 | -82.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 1.13e-13 A/um, SS 82.9 mV/dec, DIBL 46.1 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 94630000 | 94630000 |  |  |  | 101900000 | -7.1 | 5 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 1.13e-13 A/um, SS 82.9 mV/dec, DIBL 46.1 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 72.2%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 74.1% | no, kit median 74.1% over the 50% limit |
| section | 28 of 28 | 0 | 65 | 66.4% | no, kit median 66.4% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 48.0% |  |
| named | lpflow_isobufsrc_4 | 4 | 120.5% |  |
| named | lpflow_inputiso1p_1 | 4 | 159.0% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 193.2% |  |
| named | lpflow_inputisolatch_1 | 6 | 49.3% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 44.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 44.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 28.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 57.9% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 28.5% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 57.9% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 57.9% |  |
| section | lpflow_isobufsrc_1 | 4 | 123.9% |  |
| section | lpflow_isobufsrc_2 | 4 | 32.4% |  |
| section | lpflow_isobufsrc_8 | 4 | 89.7% |  |
| section | lpflow_isobufsrc_16 | 4 | 49.4% |  |
| section | lpflow_inputiso0n_1 | 4 | 13.1% |  |
| section | lpflow_inputiso0p_1 | 4 | 29.2% |  |
| section | lpflow_inputiso1n_1 | 4 | 114.6% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 79.7% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 122.3% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 166.7% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 249.4% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 132.9% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 20.3% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 77.8% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 119.6% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 166.4% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 45.0% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 6 |
| lpflow_isobufsrc_4 | 9 9 2 1 |
| lpflow_inputiso1p_1 | 3 3 9 9 |
| lpflow_isobufsrckapwr_16 | 9 9 3 9 |
| lpflow_inputisolatch_1 | 4 9 4 4 9 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 8 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 8 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 6 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 9 3 |
| lpflow_lsbuf_lh_isowell_tap_2 | 6 3 |
| lpflow_lsbuf_lh_isowell_tap_4 | 9 3 |
| lpflow_lsbuf_lh_isowell_4 | 9 3 |
| lpflow_isobufsrc_1 | 3 9 9 8 |
| lpflow_isobufsrc_2 | 7 9 6 5 |
| lpflow_isobufsrc_8 | 2 9 3 9 |
| lpflow_isobufsrc_16 | 2 3 3 9 |
| lpflow_inputiso0n_1 | 5 4 4 9 |
| lpflow_inputiso0p_1 | 2 5 9 5 |
| lpflow_inputiso1n_1 | 9 4 9 8 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 9 |
| lpflow_clkinvkapwr_8 | 1 9 |
| lpflow_clkinvkapwr_16 | 1 9 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 6 4 |
| lpflow_clkbufkapwr_4 | 9 3 |
| lpflow_clkbufkapwr_8 | 9 4 |
| lpflow_clkbufkapwr_16 | 9 4 |
| lpflow_decapkapwr_3 | 1 |
| lpflow_decapkapwr_4 | 1 |
| lpflow_decapkapwr_6 | 1 |
| lpflow_decapkapwr_8 | 1 |
| lpflow_decapkapwr_12 | 1 |
| lpflow_bleeder_1 | 1 5 |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 3.910 | 3.910 | 4.115 |
| lpflow_isobufsrc_4 | 4, 4 positive | 7.257 | 7.257 | 7.396 |
| lpflow_inputiso1p_1 | 4, 4 positive | 1.849 | 1.849 | 2.921 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 18.65 | 18.65 | 42.97 |
| lpflow_inputisolatch_1 | 6, 6 positive | 6.948 | 6.948 | 7.655 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 8.450 | 8.450 | 7.667 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 8.450 | 8.450 | 7.667 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 10.32 | 10.32 | 9.160 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 11.24 | 11.24 | 12.07 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 10.32 | 10.32 | 9.160 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 11.24 | 11.24 | 12.07 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 11.24 | 11.24 | 12.07 |
| lpflow_isobufsrc_1 | 4, 4 positive | 2.180 | 2.180 | 3.539 |
| lpflow_isobufsrc_2 | 4, 4 positive | 3.217 | 3.217 | 5.024 |
| lpflow_isobufsrc_8 | 4, 4 positive | 9.678 | 9.678 | 14.79 |
| lpflow_isobufsrc_16 | 4, 4 positive | 30.34 | 30.34 | 29.58 |
| lpflow_inputiso0n_1 | 4, 4 positive | 2.665 | 2.665 | 4.134 |
| lpflow_inputiso0p_1 | 4, 4 positive | 5.300 | 5.300 | 6.188 |
| lpflow_inputiso1n_1 | 4, 4 positive | 3.575 | 3.575 | 4.974 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 1.568 | 1.568 | 2.676 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 4.118 | 4.118 | 8.230 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 6.892 | 6.892 | 16.46 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 11.41 | 11.41 | 32.92 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 1.181 | 1.181 | 2.750 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 4.153 | 4.153 | 4.143 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 4.601 | 4.601 | 6.904 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 7.190 | 7.190 | 13.81 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 12.32 | 12.32 | 27.61 |
| lpflow_decapkapwr_3 | none | 3.240 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.240 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.240 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.240 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.240 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 50930000 | 50930000 | 47310000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.1094 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 8.121 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.53 | 79.8 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.53 | 79.8 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 11.70 | 72.9 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.53 | 93.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.05522 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 5.297 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.2188 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 16.24 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.4376 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 32.48 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.8756 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 64.96 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 2.750 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 2.750 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 5.469 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 2.817 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 10.88 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 2.927 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 21.76 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 5.851 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 43.53 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 11.70 | 100.0 | none |

## Plain netlist study

The same states measured on the kit's plain SPICE, which gives no drain and source areas, graded against the same shipped values. The written library never uses it.

CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. Not in the study sample, so not run here: lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrc_2, lpflow_isobufsrc_8, lpflow_isobufsrc_16, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12.

| cell | state | extracted | plain | plain / extracted | plain error (%) | digit | note |
| --- | --- | ---: | ---: | ---: | ---: | :---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.1094 | 0.1448 | 1.32 | -77.4 | 1 |  |
| lpflow_clkinvkapwr_2 | A=1 | 8.121 | 8.174 | 1.01 | +13.8 | 6 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 11.03 | 11.12 | 1.01 | +170.9 | 9 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 11.01 | 11.11 | 1.01 | +2209.4 | 9 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 4.341 | 4.499 | 1.04 | -65.1 | 2 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 3.208 | 3.410 | 1.06 | -70.5 | 1 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.817 | 2.869 | 1.02 | -45.3 | 3 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.3534 | 0.4162 | 1.18 | -36.4 | 3 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 4.257 | 4.292 | 1.01 | +274.7 | 9 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 4.254 | 4.291 | 1.01 | +1135.9 | 9 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 54.56 | 55.00 | 1.01 | +277.2 | 9 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 54.53 | 55.00 | 1.01 | +401.9 | 9 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 16.04 | 16.55 | 1.03 | -38.8 | 3 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 46.74 | 47.29 | 1.01 | +114.6 | 9 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 8.087 | 8.245 | 1.02 | -18.9 | 4 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.220 | 7.352 | 1.02 | +111.3 | 9 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 8.075 | 8.231 | 1.02 | -19.3 | 4 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 8.156 | 8.294 | 1.02 | -21.2 | 4 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 7.217 | 7.352 | 1.02 | +127.3 | 9 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.177 | 7.312 | 1.02 | +79.3 | 9 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 6.341 | 6.479 | 1.02 | +61.5 | 8 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 8.993 | 9.131 | 1.02 | -29.2 | 4 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 6.341 | 6.479 | 1.02 | +61.5 | 8 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 8.993 | 9.131 | 1.02 | -29.2 | 4 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.763 | 2.797 | 1.01 | -29.8 | 4 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 2.756 | 2.795 | 1.01 | +411.1 | 9 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4.461 | 4.513 | 1.01 | +193.3 | 9 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 4.178 | 4.241 | 1.02 | +60.3 | 8 |  |
| lpflow_clkbufkapwr_1 | A=0 | 2.750 | 2.784 | 1.01 | +135.8 | 9 |  |
| lpflow_clkbufkapwr_1 | A=1 | 2.750 | 2.784 | 1.01 | +135.8 | 9 |  |
| lpflow_bleeder_1 | SHORT=0 | 0.002708 | 0.04242 | 15.7 | +168.3 | 9 |  |
| lpflow_bleeder_1 | SHORT=1 | 94630000 | 94630000 | 1 | -7.1 | 5 |  |

Kit median of the plain netlist: 73.9% (extracted: 72.2%).

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at tt and 1.8 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.254 | 9.122 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 13.39 | 9.197 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 7.984 | 14.54 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 14.49 | 9.605 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 7.254 | 9.122 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 13.39 | 9.197 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 7.984 | 14.54 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 14.49 | 9.605 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 7.981 | 14.54 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 14.49 | 9.605 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 3.908 | 5.469 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.4672 | 5.456 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 3.9 | 4.869 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 4.592 | 4.303 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 4.185 | 1.406 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 4.925 | 22.01 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 16.9 | 8.68 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 12.71 | 27.07 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 6.96 | 2.811 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 72.28 | 44.01 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 27.36 | 17.36 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 14.77 | 54.14 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 2.844 | 2.713 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 3.172 | 2.763 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 3.17 | 2.75 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 1.474 | 8.309 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 6.424 | 2.805 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 6.645 | 6.765 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 1.173 | 8.364 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 6.957 | 6.815 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 1.56 | 4.313 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 9.111 | 6.87 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.7476 | 4.309 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 2.883 | 4.406 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 0.2364 | 0.05522 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 2.899 | 5.297 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 1.895 | 0.2188 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 6.342 | 16.24 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 4.33 | 0.4376 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 9.454 | 32.48 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 10.02 | 0.8756 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 12.8 | 64.96 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 4.648 | 5.469 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 3.659 | 2.817 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 4.876 | 10.88 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 4.325 | 2.927 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 6.866 | 21.76 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 7.514 | 5.851 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 10.48 | 43.53 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 14.17 | 11.7 | | not swept, not in the study sample |
| lpflow_decapkapwr_3 | always | 3.24 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 3.24 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 3.24 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 3.24 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 3.24 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 0.64 | 0.1094 | 49.6 |  |
| lpflow_clkinvkapwr_2 | A=1 | 7.18 | 8.121 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 4.105 | 11.03 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.4812 | 11.01 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 12.88 | 4.341 | 52.3 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 11.56 | 3.208 | 76.4 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.249 | 2.817 | 65.9 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.6548 | 0.3534 | 36.5 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.145 | 4.257 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.3472 | 4.254 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 14.58 | 54.56 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 10.96 | 54.53 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 27.04 | 16.04 | 48.8 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 22.03 | 46.74 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 10.17 | 8.087 |  | no accepted step at -25 C (not converged: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more; settle_low: stored level lost: Q at 1.8 V, expected 0 V; settle_high: stored level lost: Q at 1.8 V, expected 0 V) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 3.479 | 7.22 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 10.21 | 8.075 | 58.6 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 10.52 | 8.156 | 56.3 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 3.234 | 7.217 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 4.077 | 7.177 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 4.011 | 6.341 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 12.89 | 8.993 | 47.2 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.011 | 6.341 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 12.89 | 8.993 | 47.2 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 3.987 | 2.763 | 62.3 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.5469 | 2.756 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 1.539 | 4.461 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 2.647 | 4.178 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=0 | 1.181 | 2.75 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=1 | 1.181 | 2.75 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_bleeder_1 | SHORT=0 | 0.01581 | 0.002708 | 42.1 |  |
| lpflow_bleeder_1 | SHORT=1 | 1.019e+08 | 9.463e+07 | -8.5 |  |

55 graded states of cells outside the study sample were not swept and are left out of the figures below.
13 of 32 states meet their shipped value, at a median of 49.6 C against the corner's 25 C, spread from -8.5 to 76.4 C (quartiles 44.6 and 60.4 C).
Every state taken at 49.6 C would give a kit median of 120.3% over 32 states, against 72.2% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.410 | A inverted | 1.460 | -1.050 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.493 | A inverted | 0.046 | 0.447 | 0.202 | yes | 59.6 |
| lpflow_inputiso1p_1 | 0.420 | A inverted | 0.241 | 0.179 | 0.264 | no |  |
| lpflow_isobufsrckapwr_16 | 0.185 | A from SLEEP, SLEEP from A | 0.080 | 0.105 | 0.263 | no |  |
| lpflow_inputisolatch_1 | 0.179 | D from Q, Q from D | 0.206 | -0.026 | 0.053 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.178 | A inverted | 0.329 | -0.152 | 0.152 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.178 | A inverted | 0.329 | -0.152 | 0.152 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.131 | A inverted | 0.135 | -0.004 | 0.004 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.219 | A inverted | 0.040 | 0.180 | 0.180 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.131 | A inverted | 0.135 | -0.004 | 0.004 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.219 | A inverted | 0.040 | 0.180 | 0.180 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.219 | A inverted | 0.040 | 0.180 | 0.180 | no |  |
| lpflow_isobufsrc_1 | 0.252 | A inverted | 0.118 | 0.134 | 0.209 | no |  |
| lpflow_isobufsrc_2 | 0.087 | A inverted | 0.036 | 0.051 | 0.103 | no |  |
| lpflow_isobufsrc_8 | 0.401 | A from SLEEP, SLEEP from A | 0.107 | 0.294 | 0.318 | no |  |
| lpflow_isobufsrc_16 | 0.098 | A inverted | 0.300 | -0.202 | 0.318 | no |  |
| lpflow_inputiso0n_1 | 0.021 | A from SLEEP_B, SLEEP_B from A | 0.021 | -0.000 | 0.242 | no |  |
| lpflow_inputiso0p_1 | 0.184 | A inverted | 0.063 | 0.120 | 0.379 | no |  |
| lpflow_inputiso1n_1 | 0.282 | A inverted | 0.192 | 0.090 | 0.202 | no |  |
| lpflow_clkinvkapwr_1 | 0.447 | A inverted | 1.535 | -1.089 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.673 | A inverted | 1.198 | -0.525 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.766 | A inverted | 1.105 | -0.339 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 0.882 | A inverted | 0.988 | -0.106 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.092 | A inverted | 0.196 | -0.104 | 0.288 | no |  |
| lpflow_clkbufkapwr_4 | 0.259 | A inverted | 0.311 | -0.052 | 0.420 | no |  |
| lpflow_clkbufkapwr_8 | 0.305 | A inverted | 0.266 | 0.039 | 0.420 | no |  |
| lpflow_clkbufkapwr_16 | 0.351 | A inverted | 0.220 | 0.131 | 0.420 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.367 | SHORT inverted | 10.176 | -9.809 | 0.000 | no |  |

- lpflow_isobufsrc_4: A inverted scores 0.046 against 0.493 as shipped; the kit median with it is 59.6%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 10.96 | 54.53 | VPWR | 11.01 | +0.4 |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 3.9 | 4.869 | VPB | 4.048 | +3.8 |

2 of 87 graded states match one rail. Graded against that rail where one matches, the kit median would be 66.4%, against 72.2% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 6.341 | 6.341 | 0.05523 | 0.05523 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 8.993 | 8.993 | 2.708 | 2.708 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 9.122 | 9.122 | 0.05523 | 0.05523 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 9.197 | 9.197 | 2.708 | 2.708 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 14.54 | 14.54 | 0.05523 | 0.05523 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 9.605 | 9.605 | 2.708 | 2.708 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 3.240 | -100.0 | 1.08 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.240 | -100.0 | 0.81 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 3.240 | -100.0 | 0.54 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 3.240 | -100.0 | 0.405 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.240 | -100.0 | 0.27 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.002708 | 0.01581 | -82.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 94630000 | 101900000 | -7.1 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 50930000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.1094 | 8.121 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 11.70 | 43.53 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 3.208 | 11.03 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.05522 | 5.297 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.2188 | 16.24 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.4376 | 32.48 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.8756 | 64.96 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 2.750 | 2.750 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 2.817 | 5.469 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 2.927 | 10.88 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 5.851 | 21.76 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 11.70 | 43.53 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.05522 | 1 | 0.2364 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.1094 | 1.98 | 0.6400 | 2.71 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.2188 | 3.96 | 1.895 | 8.01 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.4376 | 7.92 | 4.330 | 18.3 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.8756 | 15.9 | 10.02 | 42.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 5.297 | 1 | 2.899 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 8.121 | 1.53 | 7.180 | 2.48 |
| lpflow_clkinvkapwr | A=1 | 4 | 16.24 | 3.07 | 6.342 | 2.19 |
| lpflow_clkinvkapwr | A=1 | 8 | 32.48 | 6.13 | 9.454 | 3.26 |
| lpflow_clkinvkapwr | A=1 | 16 | 64.96 | 12.3 | 12.80 | 4.42 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 2.763 | 1 | 3.987 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 5.469 | 1.98 | 3.908 | 0.98 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 11.03 | 3.99 | 4.105 | 1.03 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 1.406 | 0.509 | 4.185 | 1.05 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 2.811 | 1.02 | 6.960 | 1.75 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 2.756 | 1 | 0.5469 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 5.456 | 1.98 | 0.4672 | 0.854 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 11.01 | 3.99 | 0.4812 | 0.88 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 22.01 | 7.99 | 4.925 | 9 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 44.01 | 16 | 72.28 | 132 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 4.461 | 1 | 1.539 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 4.869 | 1.09 | 3.900 | 2.53 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 4.341 | 0.973 | 12.88 | 8.37 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 8.680 | 1.95 | 16.90 | 11 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 17.36 | 3.89 | 27.36 | 17.8 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 4.178 | 1 | 2.647 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 4.303 | 1.03 | 4.592 | 1.74 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 3.208 | 0.768 | 11.56 | 4.37 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 27.07 | 6.48 | 12.71 | 4.8 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 54.14 | 13 | 14.77 | 5.58 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 6.341 | 1 | 4.011 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 9.122 | 1.44 | 7.254 | 1.81 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 14.54 | 2.29 | 7.984 | 1.99 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 8.993 | 1 | 12.89 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 9.197 | 1.02 | 13.39 | 1.04 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 9.605 | 1.07 | 14.49 | 1.12 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 6.341 | 1 | 4.011 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 9.122 | 1.44 | 7.254 | 1.81 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 14.54 | 2.29 | 7.984 | 1.99 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 8.993 | 1 | 12.89 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 9.197 | 1.02 | 13.39 | 1.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 9.605 | 1.07 | 14.49 | 1.12 |
| lpflow_clkbufkapwr | A=0 | 1 | 2.750 | 1 | 1.181 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 5.469 | 1.99 | 4.648 | 3.94 |
| lpflow_clkbufkapwr | A=0 | 4 | 10.88 | 3.96 | 4.876 | 4.13 |
| lpflow_clkbufkapwr | A=0 | 8 | 21.76 | 7.91 | 6.866 | 5.81 |
| lpflow_clkbufkapwr | A=0 | 16 | 43.53 | 15.8 | 10.48 | 8.87 |
| lpflow_clkbufkapwr | A=1 | 1 | 2.750 | 1 | 1.181 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 2.817 | 1.02 | 3.659 | 3.1 |
| lpflow_clkbufkapwr | A=1 | 4 | 2.927 | 1.06 | 4.325 | 3.66 |
| lpflow_clkbufkapwr | A=1 | 8 | 5.851 | 2.13 | 7.514 | 6.36 |
| lpflow_clkbufkapwr | A=1 | 16 | 11.70 | 4.25 | 14.17 | 12 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.240 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.240 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.240 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.240 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.240 | 1 |

Not monotonic in drive strength:

- lpflow_clkinvkapwr A=1, shipped: _4 (6.342 pW) under _2 (7.180 pW).
- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (1.406 pW) under _4 (11.03 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _2 (3.908 pW) under _1 (3.987 pW).
- lpflow_isobufsrc A=0 SLEEP=1, shipped: _2 (0.4672 pW) under _1 (0.5469 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (4.341 pW) under _2 (4.869 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (3.208 pW) under _2 (4.303 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _4: 0.973 times the weakest drive here against 8.37 shipped (0.93 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 16 | 12.3 | 4.42 | 0.44 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.973 | 8.37 | 0.93 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 1.44 | 1.81 | 0.10 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 1.44 | 1.81 | 0.10 |
| lpflow_clkbufkapwr | A=1 | 4 | 1.06 | 3.66 | 0.54 |

## Low-supply study

Run: `utdrip lowsupply -j 2, 2026-12-21 13:07 UTC`

The level shifters with LOWLVPWR below VPWR and every other supply at VDD, A high driven at the LOWLVPWR level. The row at VDD is the state as graded above. A study only, never written to the library. Powers in pW, currents in A.

CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. Not in the study sample, so not run here: lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4.

| cell | state | LOWLVPWR (V) | total | VPWR | LOWLVPWR | I(LOWLVPWR) | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.2 | 6.306 | 6.286 | 0.02019 | 1.68e-14 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.4 | 6.315 | 6.286 | 0.02916 | 2.08e-14 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.6 | 6.326 | 6.286 | 0.04068 | 2.54e-14 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | VDD | 6.341 | 6.286 | 0.05523 | | as graded |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.2 | 6.295 | 6.286 | 0.009915 | 8.26e-15 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.4 | 6.368 | 6.286 | 0.08212 | 5.87e-14 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.6 | 6.845 | 6.286 | 0.5597 | 3.5e-13 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | VDD | 8.993 | 6.286 | 2.708 | | as graded |

## VPWRIN in both directions

Run: `utdrip lowsupply -j 2, 2026-12-21 13:07 UTC`

The VPWRIN shifters with VPWRIN under VPWR (level up) and over it (level down), A high driven at the VPWRIN level and VPB with VPWR. Each supply's power is taken at its own level, and a state whose output does not reach its level, or fails its screen, is named with its reason. The row at VDD is the state as graded above. A study only, never written to the library. Powers in pW, currents in A.

CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. Not in the study sample, so not run here: lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4.

| cell | state | VPWRIN (V) | VPWR (V) | total | VPWR | VPWRIN | I(VPWRIN) | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.2 | 1.8 | 6.306 | 6.286 | 0.02019 | 1.683e-14 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.2 | 1.8 | 6.295 | 6.286 | 0.009915 | 8.262e-15 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.8 | 1.2 | 0.4539 | 0.3986 | 0.05525 | 3.07e-14 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.8 | 1.2 | 3.106 | 0.3987 | 2.708 | 1.504e-12 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | VDD | VDD | 6.341 | 6.286 | 0.05523 | | as graded |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | VDD | VDD | 8.993 | 6.286 | 2.708 | | as graded |
