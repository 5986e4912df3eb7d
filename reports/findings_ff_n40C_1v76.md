# Leakage findings at ff_n40C_1v76

Run: `python -m utdrip.compare --corner ff_n40C_1v76, 2026-12-21 13:25 UTC`

We grade the state leakage measured in ngspice (build/states/ff_n40C_1v76.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v76.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.003664 | 0 | 0.003664 |  |  | 0.1213 | -97.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.47e-15 A/um, SS 70.4 mV/dec, DIBL 48.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 8.098 | 0 | 8.098 |  |  | 5.314 | +52.4 | 8 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 10.80 | 10.80 |  |  |  | 7.081 | +52.5 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 10.80 | 10.80 |  |  |  | 7.076 | +52.7 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 2.735 | 2.735 |  |  |  | 1.992 | +37.3 | 7 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 2.885 | 2.885 |  |  |  | 2.186 | +31.9 | 7 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 2.703 | 2.703 |  |  |  | 1.934 | +39.8 | 7 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.06111 | 0.06111 |  |  |  | 0.02606 | +134.5 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 2.542 | 2.542 |  |  |  | 0.02636 | +9542.1 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 2.542 | 2.542 |  |  |  | 0.01920 | +13138.0 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 54.00 | 10.80 | 43.20 |  |  | 35.79 | +50.9 | 8 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 54.00 | 10.80 | 43.20 |  |  | 35.79 | +50.9 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 13.56 | 2.735 | 10.83 |  |  | 11.20 | +21.1 | 6 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 46.08 | 2.885 | 43.20 |  |  | 30.90 | +49.1 | 7 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 6.734 | 6.734 |  |  |  | 5.705 | +18.0 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_high: stored level lost: Q at 0.6869 V, expected 1.76 V, level kept in 2 of 3 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 6.719 | 6.719 |  |  |  | 5.704 | +17.8 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 6.758 | 6.758 |  |  |  | 5.795 | +16.6 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_high: stored level lost: Q at 0.6869 V, expected 1.76 V, level kept in 2 of 3 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 3.911 | 3.911 |  |  |  | 2.248 | +73.9 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 4.618 | 4.616 |  | 0.001832 |  | 0.1756 | +2530.0 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.7e-17 A/um, SS 61.0 mV/dec, DIBL 77.4 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 7.316 | 4.616 |  | 2.699 |  | 1.935 | +278.0 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 4.618 | 4.616 |  |  | 0.001832 | 0.1756 | +2530.0 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.7e-17 A/um, SS 61.0 mV/dec, DIBL 77.4 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 7.316 | 4.616 |  |  | 2.699 | 1.935 | +278.0 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 7.720 | 7.718 |  |  | 0.001832 | 3.707 | +108.3 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 7.320 | 4.621 |  |  | 2.699 | 1.960 | +273.5 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 13.12 | 13.12 |  |  | 0.001832 | 7.241 | +81.2 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 7.329 | 4.630 |  |  | 2.699 | 2.016 | +263.6 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 7.720 | 7.718 |  | 0.001832 |  | 3.707 | +108.3 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 7.320 | 4.621 |  | 2.699 |  | 1.960 | +273.5 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 13.12 | 13.12 |  | 0.001832 |  | 7.241 | +81.2 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 7.329 | 4.630 |  | 2.699 |  | 2.016 | +263.5 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 13.12 | 13.12 |  | 0.001832 |  | 7.238 | +81.2 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 7.329 | 4.630 |  | 2.699 |  | 2.013 | +264.1 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 2.701 | 2.701 |  |  |  | 1.843 | +46.6 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 2.701 | 2.701 |  |  |  | 1.835 | +47.2 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 2.546 | 2.546 |  |  |  | 0.04582 | +5457.7 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 2.584 | 2.584 |  |  |  | 0.1454 | +1676.9 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 5.401 | 5.401 |  |  |  | 3.581 | +50.8 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 5.400 | 5.400 |  |  |  | 3.575 | +51.1 | 8 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 2.555 | 2.555 |  |  |  | 0.1106 | +2210.4 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 2.630 | 2.630 |  |  |  | 0.2602 | +910.7 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.3798 | 0.3798 |  |  |  | 0.7498 | -49.3 | 3 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 5.471 | 5.471 |  |  |  | 4.009 | +36.5 | 7 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 26.99 | 26.99 |  |  |  | 17.68 | +52.7 | 8 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.7595 | 0.7595 |  |  |  | 1.410 | -46.1 | 3 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 43.21 | 43.21 |  |  |  | 28.36 | +52.4 | 8 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 10.94 | 10.94 |  |  |  | 8.115 | +34.8 | 7 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 53.99 | 53.99 |  |  |  | 35.34 | +52.8 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 2.699 | 2.699 |  |  |  | 1.780 | +51.7 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 2.701 | 2.701 |  |  |  | 1.844 | +46.5 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 2.701 | 2.701 |  |  |  | 1.841 | +46.7 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 5.079 | 5.079 |  |  |  | 0.03148 | +16035.6 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 2.703 | 2.703 |  |  |  | 1.889 | +43.0 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 5.237 | 5.237 |  |  |  | 1.800 | +191.0 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 5.081 | 5.081 |  |  |  | 0.06616 | +7580.0 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 5.238 | 5.238 |  |  |  | 1.860 | +181.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 2.544 | 2.544 |  |  |  | 0.09878 | +2475.0 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 5.240 | 5.240 |  |  |  | 2.029 | +158.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 2.544 | 2.544 |  |  |  | 0.09142 | +2682.4 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 2.598 | 2.598 |  |  |  | 0.05684 | +4471.5 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.9e-17 A/um, SS 60.6 mV/dec, DIBL 43.0 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.001832 | 0 | 0.001832 |  |  | 0.04516 | -95.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.47e-15 A/um, SS 70.4 mV/dec, DIBL 48.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 4.786 | 0 | 4.786 |  |  | 1.312 | +264.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 3.41e-17 A/um, SS 61.1 mV/dec, DIBL 81.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.007328 | 0 | 0.007328 |  |  | 0.3689 | -98.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.47e-15 A/um, SS 70.4 mV/dec, DIBL 48.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 16.20 | 0 | 16.20 |  |  | 10.61 | +52.7 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.01466 | 0 | 0.01466 |  |  | 0.8536 | -98.3 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.47e-15 A/um, SS 70.4 mV/dec, DIBL 48.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 32.39 | 0 | 32.39 |  |  | 21.20 | +52.8 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.02931 | 0 | 0.02931 |  |  | 2.005 | -98.5 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.47e-15 A/um, SS 70.4 mV/dec, DIBL 48.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 64.78 | 0 | 64.78 |  |  | 42.39 | +52.8 | 8 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 2.298 | 0 | 2.298 |  |  | 0.07016 | +3175.2 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.7e-17 A/um, SS 61.0 mV/dec, DIBL 77.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 2.298 | 0 | 2.298 |  |  | 0.07016 | +3175.2 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.7e-17 A/um, SS 61.0 mV/dec, DIBL 77.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 5.401 | 0 | 5.401 |  |  | 3.609 | +49.6 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 2.703 | 0 | 2.703 |  |  | 1.928 | +40.2 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 10.80 | 0 | 10.80 |  |  | 7.144 | +51.2 | 8 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 2.707 | 0 | 2.707 |  |  | 2.165 | +25.0 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 21.60 | 0 | 21.60 |  |  | 14.32 | +50.8 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 5.413 | 0 | 5.413 |  |  | 4.483 | +20.8 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 43.20 | 0 | 43.20 |  |  | 28.71 | +50.4 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 10.83 | 0 | 10.83 |  |  | 9.212 | +17.5 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.87e-17 A/um, SS 61.2 mV/dec, DIBL 92.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 7.13e-16 A/um, SS 67.0 mV/dec, DIBL 7.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 8.33e-16 A/um, SS 66.8 mV/dec, DIBL 9.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 8.65e-16 A/um, SS 69.9 mV/dec, DIBL 9.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 6.57e-16 A/um, SS 68.2 mV/dec, DIBL 8.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.098 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 4.32e-16 A/um, SS 67.0 mV/dec, DIBL 6.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.0001368 | 0.0001368 |  |  |  | 0.006957 | -98.0 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.84e-14 A/um, SS 68.3 mV/dec, DIBL 49.9 mV/V | unresolved VPWR, zero-gmin VPWR 0.0001331 |
| lpflow_bleeder_1 | SHORT=1 | 153300000 | 153300000 |  |  |  | 164700000 | -6.9 | 5 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.84e-14 A/um, SS 68.3 mV/dec, DIBL 49.9 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 84 graded states of every library together: 81.2%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 52.5% | no, kit median 52.5% over the 50% limit |
| section | 28 of 28 | 1 | 61 | 98.3% | no, kit median 98.3% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 74.7% |  |
| named | lpflow_isobufsrc_4 | 4 | 44.9% |  |
| named | lpflow_inputiso1p_1 | 4 | 4838.3% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 50.0% |  |
| named | lpflow_inputisolatch_1 | 4 | 17.9% | left out here: D=0 SLEEP_B=0 Q=1 and D=1 SLEEP_B=0 Q=1 fail their screen: only op and op_gmin keep Q, op_src and settle_low do not converge and settle_high loses Q (0.687 V) |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 1404.0% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 1404.0% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 190.9% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 172.4% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 190.9% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 172.4% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 172.7% |  |
| section | lpflow_isobufsrc_1 | 4 | 862.1% |  |
| section | lpflow_isobufsrc_2 | 4 | 480.9% |  |
| section | lpflow_isobufsrc_8 | 3 | 49.3% | left out here: A=0 SLEEP=1 fails its screen: only op and settle_high converge |
| section | lpflow_isobufsrc_16 | 4 | 49.3% |  |
| section | lpflow_inputiso0n_1 | 4 | 49.2% |  |
| section | lpflow_inputiso0p_1 | 4 | 186.3% |  |
| section | lpflow_inputiso1n_1 | 4 | 2578.7% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 180.4% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 75.4% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 75.5% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 75.7% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 3175.2% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 44.9% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 38.1% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 35.8% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 34.0% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 52.5% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 8 |
| lpflow_isobufsrc_4 | 8 8 7 7 |
| lpflow_inputiso1p_1 | 7 9 9 9 |
| lpflow_isobufsrckapwr_16 | 8 8 6 7 |
| lpflow_inputisolatch_1 | 6 0 6 6 0 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_4 | 9 9 |
| lpflow_isobufsrc_1 | 7 7 9 9 |
| lpflow_isobufsrc_2 | 8 8 9 9 |
| lpflow_isobufsrc_8 | 3 0 7 8 |
| lpflow_isobufsrc_16 | 3 8 7 8 |
| lpflow_inputiso0n_1 | 8 7 7 9 |
| lpflow_inputiso0p_1 | 7 9 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 8 |
| lpflow_clkinvkapwr_8 | 1 8 |
| lpflow_clkinvkapwr_16 | 1 8 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 7 7 |
| lpflow_clkbufkapwr_4 | 8 6 |
| lpflow_clkbufkapwr_8 | 8 6 |
| lpflow_clkbufkapwr_16 | 8 6 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 2.718 | 2.718 | 4.051 |
| lpflow_isobufsrc_4 | 4, 4 positive | 4.584 | 4.584 | 6.806 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.5013 | 0.5013 | 1.962 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 28.42 | 28.42 | 41.91 |
| lpflow_inputisolatch_1 | 6, 6 positive | 3.955 | 3.955 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 1.055 | 1.055 | 5.967 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 1.055 | 1.055 | 5.967 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 2.833 | 2.833 | 7.520 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 4.629 | 4.629 | 10.22 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 2.833 | 2.833 | 7.520 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 4.629 | 4.629 | 10.22 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 4.626 | 4.626 | 10.22 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.9673 | 0.9673 | 2.633 |
| lpflow_isobufsrc_2 | 4, 4 positive | 1.882 | 1.882 | 3.997 |
| lpflow_isobufsrc_8 | 4, 4 positive | 9.154 | 9.154 |  |
| lpflow_isobufsrc_16 | 4, 4 positive | 18.30 | 18.30 | 27.22 |
| lpflow_inputiso0n_1 | 4, 4 positive | 1.374 | 1.374 | 3.295 |
| lpflow_inputiso0p_1 | 4, 4 positive | 1.404 | 1.404 | 4.565 |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.5689 | 0.5689 | 3.231 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.6783 | 0.6783 | 2.394 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 5.487 | 5.487 | 8.102 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 11.03 | 11.03 | 16.20 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 22.20 | 22.20 | 32.41 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.07016 | 0.07016 | 2.298 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 2.769 | 2.769 | 4.052 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 4.654 | 4.655 | 6.753 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 9.402 | 9.402 | 13.51 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 18.96 | 18.96 | 27.01 |
| lpflow_decapkapwr_3 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.098 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.098 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 82340000 | 82340000 | 76670000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.003664 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 8.098 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 43.20 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 43.20 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 10.83 | 79.8 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 43.20 | 93.7 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.001832 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 4.786 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.007328 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 16.20 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.01466 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 32.39 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.02931 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 64.78 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 2.298 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 2.298 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 5.401 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 2.703 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 10.80 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 2.707 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 21.60 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 5.413 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 43.20 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 10.83 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ff and 1.76 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.851 | A inverted | 2.493 | -1.642 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.023 | SLEEP inverted | 0.011 | 0.012 | 0.266 | no |  |
| lpflow_inputiso1p_1 | 0.876 | SLEEP inverted | 0.069 | 0.807 | 0.103 | yes | 81.2 |
| lpflow_isobufsrckapwr_16 | 0.003 | SLEEP inverted | 0.218 | -0.215 | 0.268 | no |  |
| lpflow_inputisolatch_1 | 0.003 | D from SLEEP_B, SLEEP_B from D | 0.005 | -0.002 | 0.003 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.421 | A inverted | 0.621 | -0.200 | 0.200 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.421 | A inverted | 0.621 | -0.200 | 0.200 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.127 | A inverted | 0.150 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.151 | A inverted | 0.404 | -0.253 | 0.253 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.127 | A inverted | 0.150 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.151 | A inverted | 0.404 | -0.253 | 0.253 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.151 | A inverted | 0.404 | -0.253 | 0.253 | no |  |
| lpflow_isobufsrc_1 | 0.542 | SLEEP inverted | 0.539 | 0.003 | 0.026 | no |  |
| lpflow_isobufsrc_2 | 0.413 | SLEEP inverted | 0.407 | 0.006 | 0.245 | no |  |
| lpflow_isobufsrc_8 | 0.049 | A from SLEEP, SLEEP from A | 0.118 | -0.069 | 0.000 | no |  |
| lpflow_isobufsrc_16 | 0.027 | A from SLEEP, SLEEP from A | 0.299 | -0.272 | 0.266 | no |  |
| lpflow_inputiso0n_1 | 0.008 | A from SLEEP_B, SLEEP_B from A | 0.008 | -0.000 | 0.274 | no |  |
| lpflow_inputiso0p_1 | 0.154 | A inverted | 0.017 | 0.137 | 0.284 | no |  |
| lpflow_inputiso1n_1 | 0.125 | SLEEP_B inverted | 0.135 | -0.011 | 0.311 | no |  |
| lpflow_clkinvkapwr_1 | 0.977 | A inverted | 2.440 | -1.463 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.943 | A inverted | 2.402 | -1.459 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.975 | A inverted | 2.370 | -1.395 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 1.010 | A inverted | 2.335 | -1.325 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.014 | A inverted | 0.286 | -0.272 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.041 | A inverted | 0.560 | -0.519 | 0.389 | no |  |
| lpflow_clkbufkapwr_8 | 0.048 | A inverted | 0.553 | -0.504 | 0.389 | no |  |
| lpflow_clkbufkapwr_16 | 0.054 | A inverted | 0.547 | -0.494 | 0.389 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.838 | SHORT inverted | 11.212 | -10.374 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.069 against 0.876 as shipped; the kit median with it is 81.2%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 11.2 | 13.56 | KAPWR | 10.83 | -3.3 |

1 of 84 graded states match one rail. Graded against that rail where one matches, the kit median would be 81.2%, against 81.2% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 4.618 | 4.618 | 0.001832 | 0.001832 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 7.316 | 7.316 | 2.699 | 2.699 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 7.720 | 7.720 | 0.001832 | 0.001832 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 7.320 | 7.320 | 2.699 | 2.699 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 13.12 | 13.12 | 0.001832 | 0.001832 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 7.329 | 7.329 | 2.699 | 2.699 | 0 | yes |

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
| lpflow_bleeder_1 | SHORT=0 | 0.0001368 | 0.006957 | -98.0 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 153300000 | 164700000 | -6.9 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 82340000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.003664 | 8.098 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 10.83 | 43.20 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 2.735 | 10.80 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.001832 | 4.786 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.007328 | 16.20 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.01466 | 32.39 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.02931 | 64.78 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 2.298 | 2.298 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 2.703 | 5.401 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 2.707 | 10.80 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 5.413 | 21.60 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 10.83 | 43.20 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.001832 | 1 | 0.04516 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.003664 | 2 | 0.1213 | 2.69 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.007328 | 4 | 0.3689 | 8.17 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.01466 | 8 | 0.8536 | 18.9 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.02931 | 16 | 2.005 | 44.4 |
| lpflow_clkinvkapwr | A=1 | 1 | 4.786 | 1 | 1.312 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 8.098 | 1.69 | 5.314 | 4.05 |
| lpflow_clkinvkapwr | A=1 | 4 | 16.20 | 3.38 | 10.61 | 8.09 |
| lpflow_clkinvkapwr | A=1 | 8 | 32.39 | 6.77 | 21.20 | 16.2 |
| lpflow_clkinvkapwr | A=1 | 16 | 64.78 | 13.5 | 42.39 | 32.3 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 2.701 | 1 | 1.843 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 5.401 | 2 | 3.581 | 1.94 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 10.80 | 4 | 7.081 | 3.84 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.3798 | 0.141 | 0.7498 | 0.407 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.7595 | 0.281 | 1.410 | 0.765 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 2.701 | 1 | 1.835 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 5.400 | 2 | 3.575 | 1.95 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 10.80 | 4 | 7.076 | 3.86 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 |  |  |  |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 43.21 | 16 | 28.36 | 15.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 2.546 | 1 | 0.04582 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 2.555 | 1 | 0.1106 | 2.41 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 2.735 | 1.07 | 1.992 | 43.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 5.471 | 2.15 | 4.009 | 87.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 10.94 | 4.3 | 8.115 | 177 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 2.584 | 1 | 0.1454 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 2.630 | 1.02 | 0.2602 | 1.79 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 2.885 | 1.12 | 2.186 | 15 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 26.99 | 10.4 | 17.68 | 122 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 53.99 | 20.9 | 35.34 | 243 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 4.618 | 1 | 0.1756 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 7.720 | 1.67 | 3.707 | 21.1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 13.12 | 2.84 | 7.241 | 41.2 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 7.316 | 1 | 1.935 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 7.320 | 1 | 1.960 | 1.01 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 7.329 | 1 | 2.016 | 1.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 4.618 | 1 | 0.1756 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 7.720 | 1.67 | 3.707 | 21.1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 13.12 | 2.84 | 7.241 | 41.2 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 7.316 | 1 | 1.935 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 7.320 | 1 | 1.960 | 1.01 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 7.329 | 1 | 2.016 | 1.04 |
| lpflow_clkbufkapwr | A=0 | 1 | 2.298 | 1 | 0.07016 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 5.401 | 2.35 | 3.609 | 51.4 |
| lpflow_clkbufkapwr | A=0 | 4 | 10.80 | 4.7 | 7.144 | 102 |
| lpflow_clkbufkapwr | A=0 | 8 | 21.60 | 9.4 | 14.32 | 204 |
| lpflow_clkbufkapwr | A=0 | 16 | 43.20 | 18.8 | 28.71 | 409 |
| lpflow_clkbufkapwr | A=1 | 1 | 2.298 | 1 | 0.07016 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 2.703 | 1.18 | 1.928 | 27.5 |
| lpflow_clkbufkapwr | A=1 | 4 | 2.707 | 1.18 | 2.165 | 30.9 |
| lpflow_clkbufkapwr | A=1 | 8 | 5.413 | 2.36 | 4.483 | 63.9 |
| lpflow_clkbufkapwr | A=1 | 16 | 10.83 | 4.71 | 9.212 | 131 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.098 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.098 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.3798 pW) under _4 (10.80 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.7498 pW) under _4 (7.081 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _16: 4.3 times the weakest drive here against 177 shipped (1.62 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 16 | 44.4 | 0.44 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4.3 | 177 | 1.62 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.84 | 41.2 | 1.16 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.84 | 41.2 | 1.16 |
| lpflow_clkbufkapwr | A=1 | 16 | 4.71 | 131 | 1.45 |
