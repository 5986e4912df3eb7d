# Leakage findings at ss_n40C_1v28

Run: `python -m utdrip.compare --corner ss_n40C_1v28, 2026-12-21 13:23 UTC`

We grade the state leakage measured in ngspice (build/states/ss_n40C_1v28.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.000003607 | 0 | 0.000003607 |  |  | 0.04440 | -100.0 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.93e-19 A/um, SS 57.7 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000003299 |
| lpflow_clkinvkapwr_2 | A=1 | 0.04027 | 0 | 0.04027 |  |  | 0.06473 | -37.8 | 3 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 0.05374 | 0.05374 |  |  |  | 0.08740 | -38.5 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 0.05374 | 0.05374 |  |  |  | 0.08619 | -37.6 | 3 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.01380 | 0.01380 |  |  |  | 0.09607 | -85.6 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.01349 | 0.01349 |  |  |  | 0.04583 | -70.6 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.01343 | 0.01343 |  |  |  | 0.07939 | -83.1 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.00006501 | 0.00006501 |  |  |  | 0.01131 | -99.4 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.41e-17 A/um, SS 67.1 mV/dec, DIBL 48.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 12.9 mV) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.03111 | 0.03111 |  |  |  | 0.01007 | +208.8 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.03111 | 0.03111 |  |  |  | 0.008238 | +277.6 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 0.2685 | 0.05374 | 0.2148 |  |  | 0.5764 | -53.4 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 0.2685 | 0.05374 | 0.2148 |  |  | 0.5756 | -53.3 | 2 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 0.06752 | 0.01380 | 0.05372 |  |  | 0.9548 | -92.9 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 0.2283 | 0.01349 | 0.2148 |  |  | 0.5349 | -57.3 | 2 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | unresolved VPWR KAPWR, no zero-gmin figure: the run at ten times gmin did not converge |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed, level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_low: stored level lost: Q at 2e-11 V, expected 1.28 V; settle_high: stored level lost: Q at 2e-11 V, expected 1.28 V, level kept in 1 of 3 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 0.04835 | 0.04835 |  |  |  | 0.1126 | -57.1 | 2 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.15e-20 A/um, SS 60.6 mV/dec, DIBL 41.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 0.04835 | 0.04835 |  |  |  | 0.1436 | -66.3 | 2 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.15e-20 A/um, SS 60.6 mV/dec, DIBL 41.9 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.05267 | 0.05267 |  |  |  | 0.06298 | -16.4 | 4 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.05266 | 0.05266 |  |  |  | 0.06287 | -16.2 | 4 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.03197 | 0.03197 |  | 0.000001815 |  | 0.06278 | -49.1 | 3 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000001769 |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 0.04539 | 0.03197 |  | 0.01342 |  | 0.07475 | -39.3 | 3 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.03197 | 0.03197 |  |  | 0.000001815 | 0.06278 | -49.1 | 3 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000001769 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 0.04539 | 0.03197 |  |  | 0.01342 | 0.07475 | -39.3 | 3 | X13 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 0.04295 | 0.04295 |  |  | 0.000001815 | 0.1034 | -58.5 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000001769 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.04544 | 0.03201 |  |  | 0.01342 | 0.08369 | -45.7 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 0.06980 | 0.06980 |  |  | 0.000001815 | 0.1451 | -51.9 | 2 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved VPWRIN, zero-gmin VPWRIN 0.0000001769 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.04553 | 0.03211 |  |  | 0.01342 | 0.1036 | -56.1 | 2 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 0.04295 | 0.04295 |  | 0.000001815 |  | 0.1034 | -58.5 | 2 | X14 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000001769 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.04544 | 0.03201 |  | 0.01342 |  | 0.08369 | -45.7 | 3 | X15 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 0.06980 | 0.06980 |  | 0.000001815 |  | 0.1451 | -51.9 | 2 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000001769 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.04553 | 0.03211 |  | 0.01342 |  | 0.1036 | -56.1 | 2 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 0.06980 | 0.06980 |  | 0.000001815 |  | 0.1435 | -51.4 | 2 | X16 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | unresolved LOWLVPWR, zero-gmin LOWLVPWR 0.0000001769 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.04553 | 0.03211 |  | 0.01342 |  | 0.1019 | -55.3 | 2 | X18 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.01343 | 0.01343 |  |  |  | 0.04712 | -71.5 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 1 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.03115 | 0.03115 |  |  |  | 0.01694 | +83.9 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.03108 | 0.03108 |  |  |  | 0.01065 | +191.8 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 0.02685 | 0.02685 |  |  |  | 0.05781 | -53.6 | 2 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 0.02685 | 0.02685 |  |  |  | 0.05660 | -52.6 | 2 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.03125 | 0.03125 |  |  |  | 0.03854 | -18.9 | 4 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.03109 | 0.03109 |  |  |  | 0.02113 | +47.1 | 7 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.0002203 | 0.0002203 |  |  |  | 0.3551 | -99.9 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.41e-17 A/um, SS 67.1 mV/dec, DIBL 48.5 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 15 mV) |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 0.1075 | 0.1075 |  |  |  | 0.1798 | -40.2 | 3 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 0.02759 | 0.02759 |  |  |  | 0.2157 | -87.2 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 0.1342 | 0.1342 |  |  |  | 0.2080 | -35.5 | 3 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail no accepted observation; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; settle_low: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted; settle_high: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; dc simulation(s) aborted |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 0.2150 | 0.2150 |  |  |  | 0.3621 | -40.6 | 3 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 0.05519 | 0.05519 |  |  |  | 0.4540 | -87.8 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 0.2685 | 0.2685 |  |  |  | 0.4097 | -34.5 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.01343 | 0.01343 |  |  |  | 0.04788 | -72.0 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.01343 | 0.01343 |  |  |  | 0.04799 | -72.0 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.06217 | 0.06217 |  |  |  | 0.01229 | +405.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 |  |  |  |  |  |  |  |  |  | fail 0 observations in range, 3 needed; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 |  |  |  |  |  |  |  |  |  | fail 2 observations in range, 3 needed; op: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_gmin: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted; op_src: Warning: source stepping failed; Error: The operating point could not be simulated successfully.; op simulation(s) aborted |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.06217 | 0.06217 |  |  |  | 0.02536 | +145.1 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 0.04449 | 0.04449 |  |  |  | 0.05174 | -14.0 | 4 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.03111 | 0.03111 |  |  |  | 0.03621 | -14.1 | 4 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 0.04449 | 0.04449 |  |  |  | 0.1109 | -59.9 | 2 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.03111 | 0.03111 |  |  |  | 0.03432 | -9.4 | 5 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.03113 | 0.03113 |  |  |  | 0.02051 | +51.8 | 8 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.8e-21 A/um, SS 60.6 mV/dec, DIBL 30.3 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.000001815 | 0 | 0.000001815 |  |  | 0.01691 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.93e-19 A/um, SS 57.7 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000001767 |
| lpflow_clkinvkapwr_1 | A=1 | 0.03053 | 0 | 0.03053 |  |  | 0.02235 | +36.6 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 7.76e-21 A/um, SS 60.3 mV/dec, DIBL 46.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.000007213 | 0 | 0.000007213 |  |  | 0.1340 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.93e-19 A/um, SS 57.7 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.0000006598 |
| lpflow_clkinvkapwr_4 | A=1 | 0.08054 | 0 | 0.08054 |  |  | 0.1245 | -35.3 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.00001443 | 0 | 0.00001443 |  |  | 0.3096 | -100.0 | 1 | X2 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.93e-19 A/um, SS 57.7 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000001320 |
| lpflow_clkinvkapwr_8 | A=1 | 0.1611 | 0 | 0.1611 |  |  | 0.2465 | -34.7 | 3 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.00002886 | 0 | 0.00002886 |  |  | 0.7276 | -100.0 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.93e-19 A/um, SS 57.7 mV/dec, DIBL 41.7 mV/V | no DC path in the models: VPWR written as 0, unresolved KAPWR, zero-gmin KAPWR 0.000002647 |
| lpflow_clkinvkapwr_16 | A=1 | 0.3222 | 0 | 0.3222 |  |  | 0.4896 | -34.2 | 3 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.01588 | 0 | 0.01588 |  |  | 0.02430 | -34.7 | 3 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.01588 | 0 | 0.01588 |  |  | 0.02430 | -34.7 | 3 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 8.46e-21 A/um, SS 60.3 mV/dec, DIBL 46.2 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 0.02685 | 0 | 0.02685 |  |  | 0.06752 | -60.2 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.01343 | 0 | 0.01343 |  |  | 0.07841 | -82.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 0.05370 | 0 | 0.05370 |  |  | 0.1097 | -51.1 | 2 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.01343 | 0 | 0.01343 |  |  | 0.1643 | -91.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 0.1074 | 0 | 0.1074 |  |  | 0.2322 | -53.7 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 0.02686 | 0 | 0.02686 |  |  | 0.3849 | -93.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 0.2148 | 0 | 0.2148 |  |  | 0.4906 | -56.2 | 2 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 0.05372 | 0 | 0.05372 |  |  | 0.8604 | -93.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 5.97e-21 A/um, SS 60.2 mV/dec, DIBL 48.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 1.638 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.49e-16 A/um, SS 68.8 mV/dec, DIBL 9.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 1.638 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 1.85e-16 A/um, SS 68.3 mV/dec, DIBL 11.7 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 1.638 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 2.06e-16 A/um, SS 69.9 mV/dec, DIBL 14.4 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 1.638 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 1.41e-16 A/um, SS 68.5 mV/dec, DIBL 11.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 1.638 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 9.29e-17 A/um, SS 67.6 mV/dec, DIBL 8.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.000001910 | 0.000001910 |  |  |  | 0.003768 | -99.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 5.51e-18 A/um, SS 67.9 mV/dec, DIBL 40.1 mV/V | unresolved VPWR, no zero-gmin figure (a free node moved 23.9 mV) |
| lpflow_bleeder_1 | SHORT=1 | 9935000 | 9935000 |  |  |  | 51840000 | -80.8 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 5.51e-18 A/um, SS 67.9 mV/dec, DIBL 40.1 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 80 graded states of every library together: 56.6%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 1 | 16 | 63.9% | no, kit median 63.9% over the 50% limit |
| section | 28 of 28 | 4 | 49 | 55.3% | no, kit median 55.3% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 68.9% |  |
| named | lpflow_isobufsrc_4 | 4 | 54.5% |  |
| named | lpflow_inputiso1p_1 | 4 | 154.1% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 55.4% |  |
| named | lpflow_inputisolatch_1 | 4 | 36.7% | left out here: D=0 SLEEP_B=0 Q=0 and D=0 SLEEP_B=0 Q=1 fail their screen: the five observations of the first spread from 7.19e-18 to 8.74e-18 A on VPWR, and of the second only op_src keeps Q |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 44.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 44.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 52.1% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 54.0% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 52.1% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 54.0% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 53.3% |  |
| section | lpflow_isobufsrc_1 | 3 | 83.9% | left out here: A=0 SLEEP=1 fails its screen: only settle_high converges |
| section | lpflow_isobufsrc_2 | 4 | 49.8% |  |
| section | lpflow_isobufsrc_8 | 4 | 63.7% |  |
| section | lpflow_isobufsrc_16 | 3 | 40.6% | left out here: A=0 SLEEP=0 fails its screen: no observation converges |
| section | lpflow_inputiso0n_1 | 3 | 72.0% | left out here: A=0 SLEEP_B=0 fails its screen: only the two settles converge |
| section | lpflow_inputiso0p_1 | 2 | 79.6% | left out here: A=0 SLEEP=0 and A=0 SLEEP=1 fail their screen: the four observations of the first spread from 3.94e-18 to 4.90e-18 A on VPWR, and of the second only the two settles converge |
| section | lpflow_inputiso1n_1 | 4 | 32.9% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 68.3% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 67.7% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 67.3% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 67.1% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 34.7% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 71.6% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 71.4% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 73.4% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 75.0% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 90.4% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 3 |
| lpflow_isobufsrc_4 | 3 3 1 1 |
| lpflow_inputiso1p_1 | 1 1 9 9 |
| lpflow_isobufsrckapwr_16 | 2 2 1 2 |
| lpflow_inputisolatch_1 | 0 0 2 2 4 4 |
| lpflow_lsbuf_lh_isowell_tap_1 | 3 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 3 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 3 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 2 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2 3 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2 2 |
| lpflow_lsbuf_lh_isowell_4 | 2 2 |
| lpflow_isobufsrc_1 | 1 0 9 9 |
| lpflow_isobufsrc_2 | 2 2 4 7 |
| lpflow_isobufsrc_8 | 1 3 1 3 |
| lpflow_isobufsrc_16 | 0 3 1 3 |
| lpflow_inputiso0n_1 | 0 1 1 9 |
| lpflow_inputiso0p_1 | 0 0 9 4 |
| lpflow_inputiso1n_1 | 4 2 5 8 |
| lpflow_clkinvkapwr_1 | 1 7 |
| lpflow_clkinvkapwr_4 | 1 3 |
| lpflow_clkinvkapwr_8 | 1 3 |
| lpflow_clkinvkapwr_16 | 1 3 |
| lpflow_clkbufkapwr_1 | 3 3 |
| lpflow_clkbufkapwr_2 | 2 1 |
| lpflow_clkbufkapwr_4 | 2 1 |
| lpflow_clkbufkapwr_8 | 2 1 |
| lpflow_clkbufkapwr_16 | 2 1 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.05457 | 0.05457 | 0.02014 |
| lpflow_isobufsrc_4 | 4, 4 positive | 0.07887 | 0.07887 | 0.03369 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.02725 | 0.02725 | 0.01893 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 0.6604 | 0.6604 | 0.2082 |
| lpflow_inputisolatch_1 | 6, 6 positive | 0.09305 | 0.09305 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.06876 | 0.06876 | 0.03868 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.06876 | 0.06876 | 0.03868 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.09357 | 0.09355 | 0.04419 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 0.1243 | 0.1244 | 0.05766 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.09357 | 0.09355 | 0.04419 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 0.1243 | 0.1244 | 0.05766 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 0.1227 | 0.1227 | 0.05766 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.03014 | 0.03014 |  |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.04352 | 0.04352 | 0.02901 |
| lpflow_isobufsrc_8 | 4, 4 positive | 0.2396 | 0.2397 | 0.06738 |
| lpflow_isobufsrc_16 | 4, 4 positive | 2.089 | 2.089 |  |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.03349 | 0.03349 |  |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.04287 | 0.04287 |  |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.05049 | 0.05048 | 0.03446 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.01963 | 0.01963 | 0.01526 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 0.1292 | 0.1293 | 0.04028 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 0.2781 | 0.2781 | 0.08055 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 0.6086 | 0.6086 | 0.1611 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.02430 | 0.02430 | 0.01588 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.07297 | 0.07297 | 0.02014 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 0.1370 | 0.1370 | 0.03356 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 0.3085 | 0.3086 | 0.06713 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 0.6755 | 0.6755 | 0.1343 |
| lpflow_decapkapwr_3 | none | 1.638 |  | 0 |
| lpflow_decapkapwr_4 | none | 1.638 |  | 0 |
| lpflow_decapkapwr_6 | none | 1.638 |  | 0 |
| lpflow_decapkapwr_8 | none | 1.638 |  | 0 |
| lpflow_decapkapwr_12 | none | 1.638 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 25920000 | 25920000 | 4968000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.000003607 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 0.04027 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 0.2148 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 0.2148 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 0.05372 | 79.6 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 0.2148 | 94.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.000001815 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.03053 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.000007213 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 0.08054 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.00001443 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 0.1611 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.00002886 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 0.3222 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.01588 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.01588 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 0.02685 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.01343 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 0.05370 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.01343 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 0.1074 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 0.02686 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 0.2148 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 0.05372 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ss and 1.28 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 1.942 | A inverted | 2.106 | -0.164 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.163 | SLEEP inverted | 0.158 | 0.005 | 0.264 | no |  |
| lpflow_inputiso1p_1 | 0.674 | SLEEP inverted | 0.251 | 0.423 | 0.000 | yes | 56.1 |
| lpflow_isobufsrckapwr_16 | 0.019 | A from SLEEP, SLEEP from A | 0.110 | -0.090 | 0.267 | no |  |
| lpflow_inputisolatch_1 | 0.145 | D from Q, Q from D | 0.021 | 0.124 | 0.000 | yes | 56.1 |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.038 | A inverted | 0.114 | -0.076 | 0.152 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.038 | A inverted | 0.114 | -0.076 | 0.152 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.058 | A inverted | 0.034 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.020 | A inverted | 0.166 | -0.146 | 0.186 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.058 | A inverted | 0.034 | 0.024 | 0.024 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.020 | A inverted | 0.166 | -0.146 | 0.186 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.018 | A inverted | 0.167 | -0.149 | 0.186 | no |  |
| lpflow_isobufsrc_1 | 0.201 | A inverted | 0.011 | 0.190 | 0.000 | yes | 55.7 |
| lpflow_isobufsrc_2 | 0.121 | A inverted | 0.055 | 0.066 | 0.066 | no |  |
| lpflow_isobufsrc_8 | 0.351 | A from SLEEP, SLEEP from A | 0.312 | 0.040 | 0.264 | no |  |
| lpflow_isobufsrc_16 | 0.043 | A from SLEEP, SLEEP from A | 0.141 | -0.098 | 0.349 | no |  |
| lpflow_inputiso0n_1 | 0.001 | A from SLEEP_B, SLEEP_B from A | 0.001 | -0.000 | 0.000 | no |  |
| lpflow_inputiso0p_1 | 0.228 | SLEEP inverted | 0.082 | 0.145 | 0.145 | no |  |
| lpflow_inputiso1n_1 | 0.124 | SLEEP_B inverted | 0.112 | 0.012 | 0.155 | no |  |
| lpflow_clkinvkapwr_1 | 2.052 | A inverted | 2.173 | -0.121 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 2.040 | A inverted | 2.008 | 0.032 | 0.000 | yes | 56.6 |
| lpflow_clkinvkapwr_8 | 2.073 | A inverted | 1.974 | 0.099 | 0.000 | yes | 56.6 |
| lpflow_clkinvkapwr_16 | 2.110 | A inverted | 1.938 | 0.172 | 0.000 | yes | 56.6 |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.183 | A inverted | 0.118 | 0.065 | 0.301 | no |  |
| lpflow_clkbufkapwr_4 | 0.389 | A inverted | 0.213 | 0.175 | 0.388 | no |  |
| lpflow_clkbufkapwr_8 | 0.411 | A inverted | 0.191 | 0.219 | 0.388 | no |  |
| lpflow_clkbufkapwr_16 | 0.423 | A inverted | 0.179 | 0.244 | 0.388 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 1.289 | SHORT inverted | 11.427 | -10.139 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.251 against 0.674 as shipped; the kit median with it is 56.1%.
- lpflow_inputisolatch_1: D from Q, Q from D scores 0.021 against 0.145 as shipped; the kit median with it is 56.1%.
- lpflow_isobufsrc_1: A inverted scores 0.011 against 0.201 as shipped; the kit median with it is 55.7%.
- lpflow_clkinvkapwr_4: A inverted scores 2.008 against 2.040 as shipped; the kit median with it is 56.6%.
- lpflow_clkinvkapwr_8: A inverted scores 1.974 against 2.073 as shipped; the kit median with it is 56.6%.
- lpflow_clkinvkapwr_16: A inverted scores 1.938 against 2.110 as shipped; the kit median with it is 56.6%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.03197 | 0.03197 | 0.000001815 | 0.000001815 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 0.04539 | 0.04539 | 0.01342 | 0.01342 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 0.04295 | 0.04295 | 0.000001815 | 0.000001815 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 0.04544 | 0.04544 | 0.01342 | 0.01342 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 0.06980 | 0.06980 | 0.000001815 | 0.000001815 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 0.04553 | 0.04553 | 0.01342 | 0.01342 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 1.638 | -100.0 | 0.546 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 1.638 | -100.0 | 0.41 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 1.638 | -100.0 | 0.273 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 1.638 | -100.0 | 0.205 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 1.638 | -100.0 | 0.137 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.000001910 | 0.003768 | -99.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 9935000 | 51840000 | -80.8 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 25920000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.000003607 | 0.04027 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.05372 | 0.2148 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.01349 | 0.05374 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.000001815 | 0.03053 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.000007213 | 0.08054 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.00001443 | 0.1611 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.00002886 | 0.3222 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.01588 | 0.01588 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.01343 | 0.02685 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.01343 | 0.05370 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 0.02686 | 0.1074 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 0.05372 | 0.2148 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.000001815 | 1 | 0.01691 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.000003607 | 1.99 | 0.04440 | 2.63 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.000007213 | 3.97 | 0.1340 | 7.92 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.00001443 | 7.95 | 0.3096 | 18.3 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.00002886 | 15.9 | 0.7276 | 43 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.03053 | 1 | 0.02235 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 0.04027 | 1.32 | 0.06473 | 2.9 |
| lpflow_clkinvkapwr | A=1 | 4 | 0.08054 | 2.64 | 0.1245 | 5.57 |
| lpflow_clkinvkapwr | A=1 | 8 | 0.1611 | 5.28 | 0.2465 | 11 |
| lpflow_clkinvkapwr | A=1 | 16 | 0.3222 | 10.6 | 0.4896 | 21.9 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.01343 | 1 | 0.04712 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 0.02685 | 2 | 0.05781 | 1.23 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 0.05374 | 4 | 0.08740 | 1.85 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0002203 | 0.0164 | 0.3551 | 7.54 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 |  |  |  |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 |  |  |  |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 0.02685 |  | 0.05660 |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 0.05374 |  | 0.08619 |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 0.1075 |  | 0.1798 |  |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 0.2150 |  | 0.3621 |  |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.03115 | 1 | 0.01694 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.03125 | 1 | 0.03854 | 2.28 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.01380 | 0.443 | 0.09607 | 5.67 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 0.02759 | 0.886 | 0.2157 | 12.7 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 0.05519 | 1.77 | 0.4540 | 26.8 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.03108 | 1 | 0.01065 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.03109 | 1 | 0.02113 | 1.98 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.01349 | 0.434 | 0.04583 | 4.3 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 0.1342 | 4.32 | 0.2080 | 19.5 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 0.2685 | 8.64 | 0.4097 | 38.5 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.03197 | 1 | 0.06278 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 0.04295 | 1.34 | 0.1034 | 1.65 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 0.06980 | 2.18 | 0.1451 | 2.31 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 0.04539 | 1 | 0.07475 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 0.04544 | 1 | 0.08369 | 1.12 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 0.04553 | 1 | 0.1036 | 1.39 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.03197 | 1 | 0.06278 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 0.04295 | 1.34 | 0.1034 | 1.65 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 0.06980 | 2.18 | 0.1451 | 2.31 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 0.04539 | 1 | 0.07475 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 0.04544 | 1 | 0.08369 | 1.12 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 0.04553 | 1 | 0.1036 | 1.39 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.01588 | 1 | 0.02430 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.02685 | 1.69 | 0.06752 | 2.78 |
| lpflow_clkbufkapwr | A=0 | 4 | 0.05370 | 3.38 | 0.1097 | 4.51 |
| lpflow_clkbufkapwr | A=0 | 8 | 0.1074 | 6.76 | 0.2322 | 9.56 |
| lpflow_clkbufkapwr | A=0 | 16 | 0.2148 | 13.5 | 0.4906 | 20.2 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.01588 | 1 | 0.02430 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.01343 | 0.846 | 0.07841 | 3.23 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.01343 | 0.846 | 0.1643 | 6.76 |
| lpflow_clkbufkapwr | A=1 | 8 | 0.02686 | 1.69 | 0.3849 | 15.8 |
| lpflow_clkbufkapwr | A=1 | 16 | 0.05372 | 3.38 | 0.8604 | 35.4 |
| lpflow_decapkapwr | always | 3 | 0 |  | 1.638 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 1.638 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 1.638 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 1.638 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 1.638 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.0002203 pW) under _4 (0.05374 pW).
- lpflow_isobufsrc A=1 SLEEP=0, ours: _4 (0.01380 pW) under _2 (0.03125 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _4 (0.01349 pW) under _2 (0.03109 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (0.01343 pW) under _1 (0.01588 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=0 SLEEP=0 at _8: 0.0164 times the weakest drive here against 7.54 shipped (2.66 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 15.9 | 43 | 0.43 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.0164 | 7.54 | 2.66 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1 | 1.39 | 0.14 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1 | 1.39 | 0.14 |
| lpflow_clkbufkapwr | A=1 | 16 | 3.38 | 35.4 | 1.02 |
