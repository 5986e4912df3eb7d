# Leakage findings at ff_n40C_1v95

Run: `python -m utdrip.compare --corner ff_n40C_1v95, 2026-12-21 13:25 UTC`

We grade the state leakage measured in ngspice (build/states/ff_n40C_1v95.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.005004 | 0 | 0.005004 |  |  | 0.1724 | -97.1 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.05e-15 A/um, SS 70.8 mV/dec, DIBL 45.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 29.63 | 0 | 29.63 |  |  | 18.62 | +59.2 | 8 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 39.51 | 39.51 |  |  |  | 24.81 | +59.3 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 39.51 | 39.51 |  |  |  | 24.80 | +59.3 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 9.925 | 9.925 |  |  |  | 6.535 | +51.9 | 8 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 10.83 | 10.83 |  |  |  | 7.869 | +37.6 | 7 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 9.881 | 9.881 |  |  |  | 6.439 | +53.5 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.2795 | 0.2795 |  |  |  | 0.03516 | +694.9 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.289 | 9.289 |  |  |  | 0.03779 | +24480.0 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.289 | 9.289 |  |  |  | 0.02597 | +35673.9 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 197.5 | 39.51 | 158.0 |  |  | 124.6 | +58.6 | 8 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 197.5 | 39.51 | 158.0 |  |  | 124.6 | +58.6 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 49.47 | 9.925 | 39.55 |  |  | 34.37 | +43.9 | 7 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 168.9 | 10.83 | 158.0 |  |  | 107.6 | +56.9 | 8 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 24.59 | 24.59 |  |  |  | 19.73 | +24.6 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 14.39 | 14.39 |  |  |  | 7.282 | +97.6 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V | level kept in 4 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 24.57 | 24.57 |  |  |  | 19.73 | +24.6 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 24.63 | 24.63 |  |  |  | 19.86 | +24.0 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_high: stored level lost: Q at 0.743 V, expected 1.95 V, level kept in 2 of 3 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 14.34 | 14.34 |  |  |  | 7.769 | +84.5 | 9 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 16.84 | 16.84 |  | 0.002502 |  | 0.2584 | +6417.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.2e-17 A/um, SS 61.0 mV/dec, DIBL 74.8 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 26.72 | 16.84 |  | 9.876 |  | 6.461 | +313.5 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 16.84 | 16.84 |  |  | 0.002502 | 0.2584 | +6417.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.2e-17 A/um, SS 61.0 mV/dec, DIBL 74.8 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 26.72 | 16.84 |  |  | 9.876 | 6.461 | +313.5 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 28.19 | 28.19 |  |  | 0.002502 | 12.65 | +122.9 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 26.72 | 16.84 |  |  | 9.876 | 6.497 | +311.3 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 47.94 | 47.94 |  |  | 0.002502 | 25.04 | +91.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 26.73 | 16.86 |  |  | 9.876 | 6.577 | +306.5 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 28.19 | 28.19 |  | 0.002502 |  | 12.65 | +122.9 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 26.72 | 16.84 |  | 9.876 |  | 6.497 | +311.3 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 47.94 | 47.94 |  | 0.002502 |  | 25.04 | +91.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 26.73 | 16.86 |  | 9.876 |  | 6.577 | +306.5 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 47.94 | 47.94 |  | 0.002502 |  | 25.03 | +91.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 26.73 | 16.86 |  | 9.876 |  | 6.573 | +306.7 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 9.879 | 9.879 |  |  |  | 6.309 | +56.6 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 9.879 | 9.879 |  |  |  | 6.293 | +57.0 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 9.296 | 9.296 |  |  |  | 0.06511 | +14176.1 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 9.521 | 9.521 |  |  |  | 0.5508 | +1628.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 19.76 | 19.76 |  |  |  | 12.46 | +58.5 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 19.76 | 19.76 |  |  |  | 12.45 | +58.7 | 8 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 9.308 | 9.308 |  |  |  | 0.1630 | +5610.3 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 9.759 | 9.759 |  |  |  | 0.9770 | +898.9 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 1.915 | 1.915 |  |  |  | 3.024 | -36.7 | 3 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 79.02 | 79.02 |  |  |  | 49.62 | +59.2 | 8 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 19.85 | 19.85 |  |  |  | 13.12 | +51.3 | 8 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 98.76 | 98.76 |  |  |  | 62.00 | +59.3 | 8 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 3.831 | 3.831 |  |  |  | 5.672 | -32.5 | 3 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 158.0 | 158.0 |  |  |  | 179.2 | -11.8 | 4 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 39.70 | 39.70 |  |  |  | 26.31 | +50.9 | 8 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 197.5 | 197.5 |  |  |  | 123.9 | +59.4 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 9.876 | 9.876 |  |  |  | 6.216 | +58.9 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 9.879 | 9.879 |  |  |  | 6.308 | +56.6 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 9.878 | 9.878 |  |  |  | 6.304 | +56.7 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 18.57 | 18.57 |  |  |  | 0.04480 | +41354.5 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 9.881 | 9.881 |  |  |  | 6.378 | +54.9 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 19.16 | 19.16 |  |  |  | 6.251 | +206.5 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 18.58 | 18.58 |  |  |  | 0.09322 | +19826.0 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 19.16 | 19.16 |  |  |  | 6.338 | +202.3 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 9.292 | 9.292 |  |  |  | 0.1412 | +6480.7 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 19.16 | 19.16 |  |  |  | 6.582 | +191.2 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 9.292 | 9.292 |  |  |  | 0.1290 | +7103.0 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 9.563 | 9.563 |  |  |  | 0.08389 | +11299.2 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.3e-17 A/um, SS 60.6 mV/dec, DIBL 41.7 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.002502 | 0 | 0.002502 |  |  | 0.06380 | -96.1 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.05e-15 A/um, SS 70.8 mV/dec, DIBL 45.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 17.51 | 0 | 17.51 |  |  | 4.550 | +284.8 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 4.9e-17 A/um, SS 61.1 mV/dec, DIBL 78.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.01001 | 0 | 0.01001 |  |  | 0.5252 | -98.1 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.05e-15 A/um, SS 70.8 mV/dec, DIBL 45.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 59.26 | 0 | 59.26 |  |  | 37.19 | +59.3 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.02002 | 0 | 0.02002 |  |  | 1.216 | -98.4 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.05e-15 A/um, SS 70.8 mV/dec, DIBL 45.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 118.5 | 0 | 118.5 |  |  | 74.36 | +59.4 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.04004 | 0 | 0.04004 |  |  | 2.854 | -98.6 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.05e-15 A/um, SS 70.8 mV/dec, DIBL 45.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 237.0 | 0 | 237.0 |  |  | 148.7 | +59.4 | 8 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 8.405 | 0 | 8.405 |  |  | 0.1051 | +7897.4 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.2e-17 A/um, SS 61.0 mV/dec, DIBL 74.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 8.405 | 0 | 8.405 |  |  | 0.1051 | +7897.4 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.2e-17 A/um, SS 61.0 mV/dec, DIBL 74.8 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 19.76 | 0 | 19.76 |  |  | 12.50 | +58.0 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 9.881 | 0 | 9.881 |  |  | 6.429 | +53.7 | 8 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 39.51 | 0 | 39.51 |  |  | 24.90 | +58.7 | 8 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 9.886 | 0 | 9.886 |  |  | 6.765 | +46.1 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 79.02 | 0 | 79.02 |  |  | 49.84 | +58.5 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 19.77 | 0 | 19.77 |  |  | 13.75 | +43.8 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 158.0 | 0 | 158.0 |  |  | 99.78 | +58.4 | 8 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 39.55 | 0 | 39.55 |  |  | 27.84 | +42.0 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.4e-17 A/um, SS 61.2 mV/dec, DIBL 89.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always |  |  |  |  |  |  |  |  |  | fail sky130_fd_sc_hd__lpflow_decapkapwr_3 always at ten times gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; so no share under the resolve floor can be shown to have no DC path, and the total reads -2.925e-247 W, shipped as cell_leakage_power only |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.803 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 8.61e-16 A/um, SS 66.8 mV/dec, DIBL 8.7 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.803 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 8.96e-16 A/um, SS 69.9 mV/dec, DIBL 8.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.803 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 6.79e-16 A/um, SS 68.2 mV/dec, DIBL 8.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.803 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 4.43e-16 A/um, SS 67.0 mV/dec, DIBL 6.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.0001533 | 0.0001533 |  |  |  | 0.008486 | -98.2 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 4.86e-14 A/um, SS 68.8 mV/dec, DIBL 47.4 mV/V | unresolved VPWR, zero-gmin VPWR 0.0001488 |
| lpflow_bleeder_1 | SHORT=1 | 216800000 | 216800000 |  |  |  | 225700000 | -3.9 | 5 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 4.86e-14 A/um, SS 68.8 mV/dec, DIBL 47.4 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 85 graded states of every library together: 91.5%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 59.2% | no, kit median 59.2% over the 50% limit |
| section | 28 of 28 | 1 | 64 | 97.1% | no, kit median 97.1% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 78.1% |  |
| named | lpflow_isobufsrc_4 | 4 | 55.6% |  |
| named | lpflow_inputiso1p_1 | 4 | 12587.5% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 57.7% |  |
| named | lpflow_inputisolatch_1 | 5 | 24.6% | left out here: D=1 SLEEP_B=0 Q=1 fails its screen: only op and op_gmin keep Q, op_src and settle_low do not converge and settle_high loses Q (0.743 V) |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 3365.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 3365.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 217.1% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 199.0% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 217.1% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 199.0% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 199.1% |  |
| section | lpflow_isobufsrc_1 | 4 | 842.8% |  |
| section | lpflow_isobufsrc_2 | 4 | 478.8% |  |
| section | lpflow_isobufsrc_8 | 4 | 55.3% |  |
| section | lpflow_isobufsrc_16 | 4 | 41.7% |  |
| section | lpflow_inputiso0n_1 | 4 | 57.8% |  |
| section | lpflow_inputiso0p_1 | 4 | 204.4% |  |
| section | lpflow_inputiso1n_1 | 4 | 6791.9% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 190.5% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 78.7% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 78.9% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 79.0% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 7897.4% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 55.8% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 52.4% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 51.2% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 50.2% |  |
| section | lpflow_decapkapwr_3 | 0 |  | left out here: its run at ten times gmin does not converge, so its shares under the resolve floor can't be shown to have no DC path, and its total reads -2.9e-247 W |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 51.1% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 8 |
| lpflow_isobufsrc_4 | 8 8 8 7 |
| lpflow_inputiso1p_1 | 8 9 9 9 |
| lpflow_isobufsrckapwr_16 | 8 8 7 8 |
| lpflow_inputisolatch_1 | 6 9 6 6 0 9 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_4 | 9 9 |
| lpflow_isobufsrc_1 | 8 8 9 9 |
| lpflow_isobufsrc_2 | 8 8 9 9 |
| lpflow_isobufsrc_8 | 3 8 8 8 |
| lpflow_isobufsrc_16 | 3 4 8 8 |
| lpflow_inputiso0n_1 | 8 8 8 9 |
| lpflow_inputiso0p_1 | 8 9 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 8 |
| lpflow_clkinvkapwr_8 | 1 8 |
| lpflow_clkinvkapwr_16 | 1 8 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 8 8 |
| lpflow_clkbufkapwr_4 | 8 7 |
| lpflow_clkbufkapwr_8 | 8 7 |
| lpflow_clkbufkapwr_16 | 8 7 |
| lpflow_decapkapwr_3 | 0 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 9.394 | 9.394 | 14.82 |
| lpflow_isobufsrc_4 | 4, 4 positive | 16.00 | 16.00 | 24.94 |
| lpflow_inputiso1p_1 | 4, 4 positive | 1.635 | 1.635 | 7.185 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 97.79 | 97.79 | 153.4 |
| lpflow_inputisolatch_1 | 6, 6 positive | 13.61 | 13.61 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 3.360 | 3.360 | 21.78 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 3.360 | 3.360 | 21.78 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 9.571 | 9.571 | 27.46 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 15.81 | 15.81 | 37.34 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 9.571 | 9.571 | 27.46 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 15.81 | 15.81 | 37.34 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 2.788 | 15.80 | 37.34 |
| lpflow_isobufsrc_1 | 4, 4 positive | 3.304 | 3.304 | 9.644 |
| lpflow_isobufsrc_2 | 4, 4 positive | 6.513 | 6.513 | 14.64 |
| lpflow_isobufsrc_8 | 4, 4 positive | 31.94 | 31.94 | 49.89 |
| lpflow_isobufsrc_16 | 4, 4 positive | 83.78 | 83.78 | 99.78 |
| lpflow_inputiso0n_1 | 4, 4 positive | 4.718 | 4.718 | 12.05 |
| lpflow_inputiso0p_1 | 4, 4 positive | 4.765 | 4.765 | 16.69 |
| lpflow_inputiso1n_1 | 4, 4 positive | 1.734 | 1.734 | 11.83 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 2.307 | 2.307 | 8.757 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 18.86 | 18.86 | 29.63 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 37.79 | 37.79 | 59.27 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 75.78 | 75.78 | 118.5 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.1051 | 0.1051 | 8.405 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 9.466 | 9.466 | 14.82 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 15.83 | 15.83 | 24.70 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 31.79 | 31.79 | 49.39 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 63.81 | 63.81 | 98.79 |
| lpflow_decapkapwr_3 | none | 3.803 |  |  |
| lpflow_decapkapwr_4 | none | 3.803 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.803 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.803 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.803 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 112900000 | 112900000 | 108400000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.005004 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 29.63 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 158.0 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 158.0 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 39.55 | 79.9 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 158.0 | 93.6 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.002502 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 17.51 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.01001 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 59.26 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.02002 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 118.5 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.04004 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 237.0 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 8.405 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 8.405 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 19.76 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 9.881 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 39.51 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 9.886 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 79.02 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 19.77 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 158.0 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 39.55 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ff and 1.95 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 12.65 | 28.19 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 6.497 | 26.72 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 25.04 | 47.94 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 6.577 | 26.73 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 12.65 | 28.19 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 6.497 | 26.72 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 25.04 | 47.94 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 6.577 | 26.73 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 25.03 | 47.94 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 6.573 | 26.73 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 12.46 | 19.76 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 12.45 | 19.76 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.163 | 9.308 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.977 | 9.759 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 3.024 | 1.915 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 49.62 | 79.02 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 13.12 | 19.85 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 62 | 98.76 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 5.672 | 3.831 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 179.2 | 158 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 26.31 | 39.7 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 123.9 | 197.5 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 6.216 | 9.876 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 6.308 | 9.879 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 6.304 | 9.878 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.0448 | 18.57 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 6.378 | 9.881 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 6.251 | 19.16 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.09322 | 18.58 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 6.338 | 19.16 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.1412 | 9.292 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 6.582 | 19.16 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.129 | 9.292 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.08389 | 9.563 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 0.0638 | 0.002502 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 4.55 | 17.51 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 0.5252 | 0.01001 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 37.19 | 59.26 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 1.216 | 0.02002 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 74.36 | 118.5 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 2.854 | 0.04004 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 148.7 | 237 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 12.5 | 19.76 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 6.429 | 9.881 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 24.9 | 39.51 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 6.765 | 9.886 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 49.84 | 79.02 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 13.75 | 19.77 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 99.78 | 158 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 27.84 | 39.55 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 3.803 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 3.803 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 3.803 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 3.803 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 0.1724 | 0.005004 | -3.9 |  |
| lpflow_clkinvkapwr_2 | A=1 | 18.62 | 29.63 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 24.81 | 39.51 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 24.8 | 39.51 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 6.535 | 9.925 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 7.869 | 10.83 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 6.439 | 9.881 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.03516 | 0.2795 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.03779 | 9.289 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.02597 | 9.289 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 124.6 | 197.5 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 124.6 | 197.5 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 34.37 | 49.47 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 107.6 | 168.9 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 19.73 | 24.59 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 7.282 | 14.39 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 19.73 | 24.57 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 19.86 | 24.63 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7.769 | 14.34 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.2584 | 16.84 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 6.461 | 26.72 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.2584 | 16.84 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 6.461 | 26.72 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 6.309 | 9.879 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 6.293 | 9.879 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.06511 | 9.296 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.5508 | 9.521 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=0 | 0.1051 | 8.405 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_clkbufkapwr_1 | A=1 | 0.1051 | 8.405 |  | meets nowhere from -40 to 175 C (the model stays above the shipped value) |
| lpflow_bleeder_1 | SHORT=0 | 0.008486 | 0.0001533 | 1.1 |  |
| lpflow_bleeder_1 | SHORT=1 | 2.257e+08 | 2.168e+08 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |

54 graded states of cells outside the study sample were not swept and are left out of the figures below.
2 of 31 states meet their shipped value, at a median of -1.4 C against the corner's -40 C, spread from -3.9 to 1.1 C (quartiles -5.1 and 2.3 C).
Every state taken at -1.4 C would give a kit median of 60.2% over 31 states, against 91.5% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.870 | A inverted | 2.903 | -2.033 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.010 | SLEEP inverted | 0.009 | 0.002 | 0.268 | no |  |
| lpflow_inputiso1p_1 | 0.827 | SLEEP inverted | 0.081 | 0.745 | 0.151 | yes | 91.5 |
| lpflow_isobufsrckapwr_16 | 0.002 | SLEEP inverted | 0.246 | -0.243 | 0.268 | no |  |
| lpflow_inputisolatch_1 | 0.002 | D from SLEEP_B, SLEEP_B from D | 0.004 | -0.002 | 0.239 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.599 | A inverted | 0.799 | -0.200 | 0.200 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.599 | A inverted | 0.799 | -0.200 | 0.200 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.133 | A inverted | 0.156 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.163 | A inverted | 0.417 | -0.254 | 0.254 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.133 | A inverted | 0.156 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.163 | A inverted | 0.417 | -0.254 | 0.254 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.164 | A inverted | 0.417 | -0.254 | 0.254 | no |  |
| lpflow_isobufsrc_1 | 0.521 | SLEEP inverted | 0.516 | 0.005 | 0.026 | no |  |
| lpflow_isobufsrc_2 | 0.400 | SLEEP inverted | 0.389 | 0.010 | 0.249 | no |  |
| lpflow_isobufsrc_8 | 0.011 | A from SLEEP, SLEEP from A | 0.300 | -0.289 | 0.268 | no |  |
| lpflow_isobufsrc_16 | 0.129 | A inverted | 0.401 | -0.273 | 0.268 | no |  |
| lpflow_inputiso0n_1 | 0.003 | A from SLEEP_B, SLEEP_B from A | 0.003 | -0.000 | 0.274 | no |  |
| lpflow_inputiso0p_1 | 0.148 | A inverted | 0.011 | 0.137 | 0.284 | no |  |
| lpflow_inputiso1n_1 | 0.119 | SLEEP_B inverted | 0.131 | -0.012 | 0.311 | no |  |
| lpflow_clkinvkapwr_1 | 0.996 | A inverted | 2.849 | -1.853 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.961 | A inverted | 2.811 | -1.850 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.993 | A inverted | 2.779 | -1.787 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 1.028 | A inverted | 2.745 | -1.717 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.006 | A inverted | 0.295 | -0.289 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.018 | A inverted | 0.584 | -0.566 | 0.389 | no |  |
| lpflow_clkbufkapwr_8 | 0.021 | A inverted | 0.581 | -0.559 | 0.389 | no |  |
| lpflow_clkbufkapwr_16 | 0.024 | A inverted | 0.578 | -0.554 | 0.389 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.863 | SHORT inverted | 11.288 | -10.425 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.081 against 0.827 as shipped; the kit median with it is 91.5%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 16.84 | 16.84 | 0.002502 | 0.002502 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 26.72 | 26.72 | 9.876 | 9.876 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 28.19 | 28.19 | 0.002502 | 0.002502 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 26.72 | 26.72 | 9.876 | 9.876 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 47.94 | 47.94 | 0.002502 | 0.002502 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 26.73 | 26.73 | 9.876 | 9.876 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 |  | none | 3.803 |  | 1.27 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.803 | -100.0 | 0.951 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 3.803 | -100.0 | 0.634 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 3.803 | -100.0 | 0.475 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.803 | -100.0 | 0.317 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.0001533 | 0.008486 | -98.2 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 216800000 | 225700000 | -3.9 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 112900000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.005004 | 29.63 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 39.55 | 158.0 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 9.925 | 39.51 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.002502 | 17.51 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.01001 | 59.26 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.02002 | 118.5 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.04004 | 237.0 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 8.405 | 8.405 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 9.881 | 19.76 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 9.886 | 39.51 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 19.77 | 79.02 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 39.55 | 158.0 |
| lpflow_clkbufkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_4 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/1.05 | 1 | 0 | 0 |
| lpflow_decapkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_6 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/1.97 | 1 | 0 | 0 |
| lpflow_decapkapwr_6 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_8 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/2.89 | 1 | 0 | 0 |
| lpflow_decapkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_decapkapwr_12 | KAPWR | backup_power | 1 × pfet_01v8_hvt 0.87/4.73 | 1 | 0 | 0 |
| lpflow_decapkapwr_12 | VPWR | primary_power | none | 0 | 0 | 0 |

VPWR reaches no device of lpflow_clkinvkapwr_2, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12: it carries wiring capacitance only, and its share is 0 in every state.

## Drive strength

Each state's leakage at every drive strength of a family, ours and shipped, with its ratio to the weakest drive built. Powers in pW. A figure that falls as the drive grows is named below the table.

| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 1 | 0.002502 | 1 | 0.06380 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.005004 | 2 | 0.1724 | 2.7 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.01001 | 4 | 0.5252 | 8.23 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.02002 | 8 | 1.216 | 19.1 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.04004 | 16 | 2.854 | 44.7 |
| lpflow_clkinvkapwr | A=1 | 1 | 17.51 | 1 | 4.550 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 29.63 | 1.69 | 18.62 | 4.09 |
| lpflow_clkinvkapwr | A=1 | 4 | 59.26 | 3.38 | 37.19 | 8.17 |
| lpflow_clkinvkapwr | A=1 | 8 | 118.5 | 6.77 | 74.36 | 16.3 |
| lpflow_clkinvkapwr | A=1 | 16 | 237.0 | 13.5 | 148.7 | 32.7 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 9.879 | 1 | 6.309 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 19.76 | 2 | 12.46 | 1.98 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 39.51 | 4 | 24.81 | 3.93 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 1.915 | 0.194 | 3.024 | 0.479 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 3.831 | 0.388 | 5.672 | 0.899 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 9.879 | 1 | 6.293 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 19.76 | 2 | 12.45 | 1.98 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 39.51 | 4 | 24.80 | 3.94 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 79.02 | 8 | 49.62 | 7.89 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 158.0 | 16 | 179.2 | 28.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 9.296 | 1 | 0.06511 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 9.308 | 1 | 0.1630 | 2.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 9.925 | 1.07 | 6.535 | 100 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 19.85 | 2.14 | 13.12 | 201 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 39.70 | 4.27 | 26.31 | 404 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 9.521 | 1 | 0.5508 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 9.759 | 1.02 | 0.9770 | 1.77 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 10.83 | 1.14 | 7.869 | 14.3 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 98.76 | 10.4 | 62.00 | 113 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 197.5 | 20.7 | 123.9 | 225 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 16.84 | 1 | 0.2584 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 28.19 | 1.67 | 12.65 | 48.9 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 47.94 | 2.85 | 25.04 | 96.9 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 26.72 | 1 | 6.461 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 26.72 | 1 | 6.497 | 1.01 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 26.73 | 1 | 6.577 | 1.02 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 16.84 | 1 | 0.2584 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 28.19 | 1.67 | 12.65 | 48.9 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 47.94 | 2.85 | 25.04 | 96.9 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 26.72 | 1 | 6.461 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 26.72 | 1 | 6.497 | 1.01 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 26.73 | 1 | 6.577 | 1.02 |
| lpflow_clkbufkapwr | A=0 | 1 | 8.405 | 1 | 0.1051 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 19.76 | 2.35 | 12.50 | 119 |
| lpflow_clkbufkapwr | A=0 | 4 | 39.51 | 4.7 | 24.90 | 237 |
| lpflow_clkbufkapwr | A=0 | 8 | 79.02 | 9.4 | 49.84 | 474 |
| lpflow_clkbufkapwr | A=0 | 16 | 158.0 | 18.8 | 99.78 | 949 |
| lpflow_clkbufkapwr | A=1 | 1 | 8.405 | 1 | 0.1051 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 9.881 | 1.18 | 6.429 | 61.2 |
| lpflow_clkbufkapwr | A=1 | 4 | 9.886 | 1.18 | 6.765 | 64.4 |
| lpflow_clkbufkapwr | A=1 | 8 | 19.77 | 2.35 | 13.75 | 131 |
| lpflow_clkbufkapwr | A=1 | 16 | 39.55 | 4.7 | 27.84 | 265 |
| lpflow_decapkapwr | always | 3 |  |  |  |  |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.803 |  |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.803 |  |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.803 |  |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.803 |  |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (1.915 pW) under _4 (39.51 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (3.024 pW) under _4 (24.81 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _16: 4.27 times the weakest drive here against 404 shipped (1.98 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 16 | 44.7 | 0.45 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4.27 | 404 | 1.98 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.85 | 96.9 | 1.53 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.85 | 96.9 | 1.53 |
| lpflow_clkbufkapwr | A=1 | 16 | 4.7 | 265 | 1.75 |
