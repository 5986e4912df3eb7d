# Leakage findings at ss_100C_1v60

Run: `python -m utdrip.compare --corner ss_100C_1v60, 2026-12-21 13:25 UTC`

We grade the state leakage measured in ngspice (build/states/ss_100C_1v60.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 1.460 | 0 | 1.460 |  |  | 1051 | -99.9 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 7.071 | 0 | 7.071 |  |  | 8443 | -99.9 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 13.06 | 13.06 |  |  |  | 6264 | -99.8 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 12.30 | 12.30 |  |  |  | 827.4 | -98.5 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 45.56 | 45.56 |  |  |  | 13970 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 16.62 | 16.62 |  |  |  | 10700 | -99.8 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5.521 | 5.521 |  |  |  | 5601 | -99.9 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 9.080 | 9.080 |  |  |  | 2266 | -99.6 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 9.277 | 9.277 |  |  |  | 3927 | -99.8 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 9.261 | 9.261 |  |  |  | 842.8 | -98.9 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 41.87 | 13.06 | 28.81 |  |  | 24130 | -99.8 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 41.11 | 12.30 | 28.81 |  |  | 18690 | -99.8 | 1 | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 63.71 | 45.56 | 18.15 |  |  | 34130 | -99.8 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 45.43 | 16.62 | 28.81 |  |  | 28570 | -99.8 | 1 | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 15.63 | 15.63 |  |  |  | 13110 | -99.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 21.15 | 21.15 |  |  |  | 9868 | -99.8 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 15.63 | 15.63 |  |  |  | 13130 | -99.9 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 15.78 | 15.78 |  |  |  | 13750 | -99.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 21.14 | 21.14 |  |  |  | 8286 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 21.86 | 21.86 |  |  |  | 8902 | -99.8 | 1 | X9 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 36.33 | 34.64 |  | 1.687 |  | 11540 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 38.60 | 34.73 |  | 3.870 |  | 18220 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 36.33 | 34.64 |  |  | 1.687 | 11540 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 38.60 | 34.73 |  |  | 3.870 | 18220 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 36.34 | 34.65 |  |  | 1.687 | 12610 | -99.7 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 42.87 | 39.00 |  |  | 3.870 | 19140 | -99.8 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 39.57 | 37.88 |  |  | 1.687 | 14280 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 53.35 | 49.48 |  |  | 3.870 | 21110 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 36.34 | 34.65 |  | 1.687 |  | 12610 | -99.7 | 1 | X11 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 42.87 | 39.00 |  | 3.870 |  | 19140 | -99.8 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 39.57 | 37.88 |  | 1.687 |  | 14280 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 53.35 | 49.48 |  | 3.870 |  | 21110 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 39.57 | 37.88 |  | 1.687 |  | 14280 | -99.7 | 1 | X13 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 53.35 | 49.48 |  | 3.870 |  | 21110 | -99.7 | 1 | X8 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 5.483 | 5.483 |  |  |  | 4358 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 5.162 | 5.162 |  |  |  | 807.3 | -99.4 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 13.15 | 13.15 |  |  |  | 4682 | -99.7 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 6.786 | 6.786 |  |  |  | 5473 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 4.867 | 4.867 |  |  |  | 5041 | -99.9 | 1 | X8 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 4.583 | 4.583 |  |  |  | 722.2 | -99.4 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 23.58 | 23.58 |  |  |  | 9608 | -99.8 | 1 | X5 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 11.31 | 11.31 |  |  |  | 9612 | -99.9 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 31.38 | 31.38 |  |  |  | 7059 | -99.6 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 21.40 | 21.40 |  |  |  | 2173 | -99.0 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 86.62 | 86.62 |  |  |  | 24380 | -99.6 | 1 | X35 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 16.00 | 16.00 |  |  |  | 16380 | -99.9 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 58.25 | 58.25 |  |  |  | 12380 | -99.5 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 42.37 | 42.37 |  |  |  | 4586 | -99.1 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 173.2 | 173.2 |  |  |  | 44470 | -99.6 | 1 | X43 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 32.01 | 32.01 |  |  |  | 22910 | -99.9 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 6.313 | 6.313 |  |  |  | 3229 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 6.336 | 6.336 |  |  |  | 3764 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 7.409 | 7.409 |  |  |  | 3712 | -99.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 9.733 | 9.733 |  |  |  | 5662 | -99.8 | 1 | X4 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 8.099 | 8.099 |  |  |  | 6135 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 8.183 | 8.183 |  |  |  | 8324 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 11.37 | 11.37 |  |  |  | 4356 | -99.7 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 8.209 | 8.209 |  |  |  | 8839 | -99.9 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 11.00 | 11.00 |  |  |  | 4607 | -99.8 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 8.067 | 8.067 |  |  |  | 13170 | -99.9 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 10.98 | 10.98 |  |  |  | 1485 | -99.3 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 11.93 | 11.93 |  |  |  | 8728 | -99.9 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.33e-12 A/um, SS 108.3 mV/dec, DIBL 58.2 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 1.667 | 0 | 1.667 |  |  | 412.9 | -99.6 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 3.286 | 0 | 3.286 |  |  | 8147 | -100.0 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 5.16e-13 A/um, SS 96.6 mV/dec, DIBL 39.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 2.919 | 0 | 2.919 |  |  | 2849 | -99.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 9.709 | 0 | 9.709 |  |  | 9401 | -99.9 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 5.839 | 0 | 5.839 |  |  | 6306 | -99.9 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 19.20 | 0 | 19.20 |  |  | 14840 | -99.9 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 12.32 | 0 | 12.32 |  |  | 14110 | -99.9 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 39.39 | 0 | 39.39 |  |  | 22400 | -99.8 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 6.807 | 0 | 6.807 |  |  | 4394 | -99.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.44e-13 A/um, SS 96.7 mV/dec, DIBL 39.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 6.807 | 0 | 6.807 |  |  | 4394 | -99.8 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 5.44e-13 A/um, SS 96.7 mV/dec, DIBL 39.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 4.888 | 0 | 4.888 |  |  | 5765 | -99.9 | 1 | X2 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 5.253 | 0 | 5.253 |  |  | 4472 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 8.160 | 0 | 8.160 |  |  | 7163 | -99.9 | 1 | X5 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.26e-13 A/um, SS 92.9 mV/dec, DIBL 50.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 6.754 | 0 | 6.754 |  |  | 5766 | -99.9 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 14.41 | 0 | 14.41 |  |  | 10960 | -99.9 | 1 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 9.075 | 0 | 9.075 |  |  | 10550 | -99.9 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 28.81 | 0 | 28.81 |  |  | 17860 | -99.8 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 18.15 | 0 | 18.15 |  |  | 20170 | -99.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.41e-13 A/um, SS 96.4 mV/dec, DIBL 40.3 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.033 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 3.75e-12 A/um, SS 110.1 mV/dec, DIBL 12.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.113 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 3.81e-12 A/um, SS 109.4 mV/dec, DIBL 14.9 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.274 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 4.32e-12 A/um, SS 111.9 mV/dec, DIBL 17.9 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 2.64e-12 A/um, SS 109.7 mV/dec, DIBL 14.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.755 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 1.51e-12 A/um, SS 108.3 mV/dec, DIBL 10.7 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 1.745 | 1.745 |  |  |  | 12.64 | -86.2 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 8.9e-13 A/um, SS 109.3 mV/dec, DIBL 49.3 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 27910000 | 27910000 |  |  |  | 99100000 | -71.8 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 8.9e-13 A/um, SS 109.3 mV/dec, DIBL 49.3 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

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
| section | lpflow_isobufsrc_8 | 4 | 99.6% |  |
| section | lpflow_isobufsrc_16 | 4 | 99.6% |  |
| section | lpflow_inputiso0n_1 | 4 | 99.8% |  |
| section | lpflow_inputiso0p_1 | 4 | 99.9% |  |
| section | lpflow_inputiso1n_1 | 4 | 99.8% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 99.8% |  |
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
| section | lpflow_bleeder_1 | 2 | 79.0% |  |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 4747 | 4747 | 4.265 |
| lpflow_isobufsrc_4 | 4, 4 positive | 7940 | 7940 | 21.88 |
| lpflow_inputiso1p_1 | 4, 4 positive | 3159 | 3159 | 8.285 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 26380 | 26380 | 48.03 |
| lpflow_inputisolatch_1 | 6, 6 positive | 11170 | 11170 | 18.53 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 14880 | 14880 | 37.46 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 14880 | 14880 | 37.46 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 15870 | 15870 | 39.60 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 17690 | 17690 | 46.46 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 15870 | 15870 | 39.60 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 17690 | 17690 | 46.46 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 17690 | 17690 | 46.46 |
| lpflow_isobufsrc_1 | 4, 4 positive | 3830 | 3830 | 7.646 |
| lpflow_isobufsrc_2 | 4, 4 positive | 6246 | 6246 | 11.09 |
| lpflow_isobufsrc_8 | 4, 4 positive | 12500 | 12500 | 38.85 |
| lpflow_isobufsrc_16 | 4, 4 positive | 21090 | 21090 | 76.47 |
| lpflow_inputiso0n_1 | 4, 4 positive | 4091 | 4091 | 7.448 |
| lpflow_inputiso0p_1 | 4, 4 positive | 6913 | 6913 | 8.964 |
| lpflow_inputiso1n_1 | 4, 4 positive | 6998 | 6998 | 10.49 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 4280 | 4280 | 2.477 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 6125 | 6125 | 6.314 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 10570 | 10570 | 12.52 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 18260 | 18260 | 25.86 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 4394 | 4394 | 6.807 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 5118 | 5118 | 5.070 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 6464 | 6464 | 7.457 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 10750 | 10750 | 11.74 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 19010 | 19010 | 23.48 |
| lpflow_decapkapwr_3 | none | 3.033 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.113 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.274 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.434 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.755 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 49550000 | 49550000 | 13950000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 1.460 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 7.071 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 28.81 | 68.8 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 28.81 | 70.1 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 18.15 | 28.5 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 28.81 | 63.4 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 1.667 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 3.286 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 2.919 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 9.709 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 5.839 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 19.20 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 12.32 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 39.39 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 6.807 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 6.807 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 4.888 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 5.253 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 8.160 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 6.754 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 14.41 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 9.075 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 28.81 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 18.15 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ss and 1.6 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.261e+04 | 36.34 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.914e+04 | 42.87 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 1.428e+04 | 39.57 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 2.111e+04 | 53.35 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1.261e+04 | 36.34 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 1.914e+04 | 42.87 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 1.428e+04 | 39.57 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 2.111e+04 | 53.35 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 1.428e+04 | 39.57 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 2.111e+04 | 53.35 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 5041 | 4.867 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 722.2 | 4.583 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 9608 | 23.58 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 9612 | 11.31 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 7059 | 31.38 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 2173 | 21.4 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 2.438e+04 | 86.62 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 1.638e+04 | 16 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 1.238e+04 | 58.25 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 4586 | 42.37 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 4.447e+04 | 173.2 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 2.291e+04 | 32.01 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 3229 | 6.313 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 3764 | 6.336 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 3712 | 7.409 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 5662 | 9.733 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 6135 | 8.099 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 8324 | 8.183 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 4356 | 11.37 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 8839 | 8.209 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 4607 | 11 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 1.317e+04 | 8.067 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 1485 | 10.98 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 8728 | 11.93 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 412.9 | 1.667 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 8147 | 3.286 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 2849 | 2.919 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 9401 | 9.709 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 6306 | 5.839 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 1.484e+04 | 19.2 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 1.411e+04 | 12.32 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 2.24e+04 | 39.39 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 5765 | 4.888 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 4472 | 5.253 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 7163 | 8.16 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 5766 | 6.754 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 1.096e+04 | 14.41 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 1.055e+04 | 9.075 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 1.786e+04 | 28.81 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 2.017e+04 | 18.15 | | not swept, not in the study sample |
| lpflow_decapkapwr_3 | always | 3.033 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 3.113 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 3.274 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 3.434 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 3.755 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 1051 | 1.46 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_clkinvkapwr_2 | A=1 | 8443 | 7.071 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 6264 | 13.06 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 827.4 | 12.3 | 168.5 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.397e+04 | 45.56 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.07e+04 | 16.62 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 5601 | 5.521 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 2266 | 9.08 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 3927 | 9.277 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 842.8 | 9.261 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 2.413e+04 | 41.87 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1.869e+04 | 41.11 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3.413e+04 | 63.71 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 2.857e+04 | 45.43 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.311e+04 | 15.63 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 9868 | 21.15 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.313e+04 | 15.63 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.375e+04 | 15.78 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 8286 | 21.14 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 8902 | 21.86 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.154e+04 | 36.33 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.822e+04 | 38.6 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.154e+04 | 36.33 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.822e+04 | 38.6 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 4358 | 5.483 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 807.3 | 5.162 | 173.2 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 4682 | 13.15 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 5473 | 6.786 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_clkbufkapwr_1 | A=0 | 4394 | 6.807 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_clkbufkapwr_1 | A=1 | 4394 | 6.807 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_bleeder_1 | SHORT=0 | 12.64 | 1.745 | 126.8 |  |
| lpflow_bleeder_1 | SHORT=1 | 9.91e+07 | 2.791e+07 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |

55 graded states of cells outside the study sample were not swept and are left out of the figures below.
3 of 32 states meet their shipped value, at a median of 168.5 C against the corner's 100 C, spread from 126.8 to 173.2 C (quartiles 126.8 and 173.2 C).
Every state taken at 168.5 C would give a kit median of 85.6% over 32 states, against 99.8% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.110 | A inverted | 0.795 | -0.685 | 0.233 | no |  |
| lpflow_isobufsrc_4 | 0.161 | A from SLEEP, SLEEP from A | 0.187 | -0.026 | 0.395 | no |  |
| lpflow_inputiso1p_1 | 0.305 | SLEEP inverted | 0.089 | 0.216 | 0.225 | no |  |
| lpflow_isobufsrckapwr_16 | 0.035 | SLEEP inverted | 0.059 | -0.025 | 0.190 | no |  |
| lpflow_inputisolatch_1 | 0.136 | D from Q, Q from D | 0.119 | 0.017 | 0.127 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.086 | A inverted | 0.112 | -0.026 | 0.026 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.086 | A inverted | 0.112 | -0.026 | 0.026 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.055 | A inverted | 0.126 | -0.072 | 0.072 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.020 | A inverted | 0.150 | -0.130 | 0.130 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.055 | A inverted | 0.126 | -0.072 | 0.072 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.020 | A inverted | 0.150 | -0.130 | 0.130 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.020 | A inverted | 0.150 | -0.130 | 0.130 | no |  |
| lpflow_isobufsrc_1 | 0.178 | A from SLEEP, SLEEP from A | 0.029 | 0.149 | 0.287 | no |  |
| lpflow_isobufsrc_2 | 0.203 | A from SLEEP, SLEEP from A | 0.196 | 0.006 | 0.350 | no |  |
| lpflow_isobufsrc_8 | 0.221 | SLEEP inverted | 0.339 | -0.118 | 0.304 | no |  |
| lpflow_isobufsrc_16 | 0.188 | SLEEP inverted | 0.285 | -0.097 | 0.306 | no |  |
| lpflow_inputiso0n_1 | 0.032 | A from SLEEP_B, SLEEP_B from A | 0.029 | 0.003 | 0.186 | no |  |
| lpflow_inputiso0p_1 | 0.076 | SLEEP inverted | 0.069 | 0.008 | 0.147 | no |  |
| lpflow_inputiso1n_1 | 0.295 | SLEEP_B inverted | 0.161 | 0.135 | 0.170 | no |  |
| lpflow_clkinvkapwr_1 | 0.500 | A inverted | 0.795 | -0.295 | 0.295 | no |  |
| lpflow_clkinvkapwr_4 | 0.002 | A inverted | 0.520 | -0.518 | 0.397 | no |  |
| lpflow_clkinvkapwr_8 | 0.073 | A inverted | 0.444 | -0.372 | 0.401 | no |  |
| lpflow_clkinvkapwr_16 | 0.152 | A inverted | 0.353 | -0.201 | 0.414 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.071 | A inverted | 0.039 | 0.031 | 0.031 | no |  |
| lpflow_clkbufkapwr_4 | 0.006 | A inverted | 0.088 | -0.082 | 0.082 | no |  |
| lpflow_clkbufkapwr_8 | 0.092 | A inverted | 0.109 | -0.016 | 0.201 | no |  |
| lpflow_clkbufkapwr_16 | 0.127 | A inverted | 0.074 | 0.053 | 0.201 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.155 | SHORT inverted | 7.049 | -6.894 | 0.000 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 36.33 | 36.33 | 1.687 | 1.687 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 38.60 | 38.60 | 3.870 | 3.870 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 36.34 | 36.34 | 1.687 | 1.687 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 42.87 | 42.87 | 3.870 | 3.870 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 39.57 | 39.57 | 1.687 | 1.687 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 53.35 | 53.35 | 3.870 | 3.870 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 3.033 | -100.0 | 1.01 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.113 | -100.0 | 0.778 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 3.274 | -100.0 | 0.546 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 3.434 | -100.0 | 0.429 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.755 | -100.0 | 0.313 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 1.745 | 12.64 | -86.2 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 27910000 | 99100000 | -71.8 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 49550000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 1.460 | 7.071 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 18.15 | 28.81 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 12.30 | 45.56 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 1.667 | 3.286 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 2.919 | 9.709 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 5.839 | 19.20 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 12.32 | 39.39 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 6.807 | 6.807 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 4.888 | 5.253 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 6.754 | 8.160 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 9.075 | 14.41 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 18.15 | 28.81 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 1.667 | 1 | 412.9 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 1.460 | 0.876 | 1051 | 2.55 |
| lpflow_clkinvkapwr | A=0 | 4 | 2.919 | 1.75 | 2849 | 6.9 |
| lpflow_clkinvkapwr | A=0 | 8 | 5.839 | 3.5 | 6306 | 15.3 |
| lpflow_clkinvkapwr | A=0 | 16 | 12.32 | 7.39 | 14110 | 34.2 |
| lpflow_clkinvkapwr | A=1 | 1 | 3.286 | 1 | 8147 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 7.071 | 2.15 | 8443 | 1.04 |
| lpflow_clkinvkapwr | A=1 | 4 | 9.709 | 2.95 | 9401 | 1.15 |
| lpflow_clkinvkapwr | A=1 | 8 | 19.20 | 5.84 | 14840 | 1.82 |
| lpflow_clkinvkapwr | A=1 | 16 | 39.39 | 12 | 22400 | 2.75 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 5.483 | 1 | 4358 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 4.867 | 0.888 | 5041 | 1.16 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 13.06 | 2.38 | 6264 | 1.44 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 31.38 | 5.72 | 7059 | 1.62 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 58.25 | 10.6 | 12380 | 2.84 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 5.162 | 1 | 807.3 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 4.583 | 0.888 | 722.2 | 0.895 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 12.30 | 2.38 | 827.4 | 1.02 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 21.40 | 4.15 | 2173 | 2.69 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 42.37 | 8.21 | 4586 | 5.68 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 13.15 | 1 | 4682 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 23.58 | 1.79 | 9608 | 2.05 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 45.56 | 3.46 | 13970 | 2.98 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 86.62 | 6.59 | 24380 | 5.21 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 173.2 | 13.2 | 44470 | 9.5 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 6.786 | 1 | 5473 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 11.31 | 1.67 | 9612 | 1.76 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 16.62 | 2.45 | 10700 | 1.96 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 16.00 | 2.36 | 16380 | 2.99 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 32.01 | 4.72 | 22910 | 4.19 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 36.33 | 1 | 11540 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 36.34 | 1 | 12610 | 1.09 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 39.57 | 1.09 | 14280 | 1.24 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 38.60 | 1 | 18220 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 42.87 | 1.11 | 19140 | 1.05 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 53.35 | 1.38 | 21110 | 1.16 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 36.33 | 1 | 11540 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 36.34 | 1 | 12610 | 1.09 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 39.57 | 1.09 | 14280 | 1.24 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 38.60 | 1 | 18220 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 42.87 | 1.11 | 19140 | 1.05 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 53.35 | 1.38 | 21110 | 1.16 |
| lpflow_clkbufkapwr | A=0 | 1 | 6.807 | 1 | 4394 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 4.888 | 0.718 | 5765 | 1.31 |
| lpflow_clkbufkapwr | A=0 | 4 | 8.160 | 1.2 | 7163 | 1.63 |
| lpflow_clkbufkapwr | A=0 | 8 | 14.41 | 2.12 | 10960 | 2.49 |
| lpflow_clkbufkapwr | A=0 | 16 | 28.81 | 4.23 | 17860 | 4.07 |
| lpflow_clkbufkapwr | A=1 | 1 | 6.807 | 1 | 4394 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 5.253 | 0.772 | 4472 | 1.02 |
| lpflow_clkbufkapwr | A=1 | 4 | 6.754 | 0.992 | 5766 | 1.31 |
| lpflow_clkbufkapwr | A=1 | 8 | 9.075 | 1.33 | 10550 | 2.4 |
| lpflow_clkbufkapwr | A=1 | 16 | 18.15 | 2.67 | 20170 | 4.59 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.033 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.113 | 1.03 |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.274 | 1.08 |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.434 | 1.13 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.755 | 1.24 |

Not monotonic in drive strength:

- lpflow_clkinvkapwr A=0, ours: _2 (1.460 pW) under _1 (1.667 pW).
- lpflow_isobufsrc A=0 SLEEP=0, ours: _2 (4.867 pW) under _1 (5.483 pW).
- lpflow_isobufsrc A=0 SLEEP=1, ours: _2 (4.583 pW) under _1 (5.162 pW).
- lpflow_isobufsrc A=0 SLEEP=1, shipped: _2 (722.2 pW) under _1 (807.3 pW).
- lpflow_isobufsrc A=1 SLEEP=1, ours: _8 (16.00 pW) under _4 (16.62 pW).
- lpflow_clkbufkapwr A=0, ours: _2 (4.888 pW) under _1 (6.807 pW).
- lpflow_clkbufkapwr A=1, ours: _2 (5.253 pW) under _1 (6.807 pW).

The largest departure from the kit's scaling is lpflow_clkinvkapwr A=0 at _16: 7.39 times the weakest drive here against 34.2 shipped (0.67 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 7.39 | 34.2 | 0.67 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 10.6 | 2.84 | 0.57 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1.38 | 1.16 | 0.08 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1.38 | 1.16 | 0.08 |
| lpflow_clkbufkapwr | A=0 | 2 | 0.718 | 1.31 | 0.26 |
