# Leakage findings at ff_100C_1v95

Run: `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:23 UTC`

We grade the state leakage measured in ngspice (build/states/ff_100C_1v95.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 101.4 | 0 | 101.4 |  |  | 1771 | -94.3 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 1431 | 0 | 1431 |  |  | 16890 | -91.5 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1982 |  |  |  | 12760 | -84.5 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 184.2 |  |  |  | 1269 | -85.5 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1087 |  |  |  | 25210 | -95.7 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1588 |  |  |  | 20660 | -92.3 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 580.5 |  |  |  | 10620 | -94.5 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 148.6 |  |  |  | 3893 | -96.2 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 170.7 |  |  |  | 6883 | -97.5 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 105.1 |  |  |  | 1301 | -91.9 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 1982 | 7821 |  |  | 48980 | -80.0 | 1 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8005 | 184.2 | 7821 |  |  | 37490 | -78.6 | 1 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3803 | 1087 | 2716 |  |  | 61050 | -93.8 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 1588 | 7821 |  |  | 56870 | -83.5 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1391 |  |  |  | 25920 | -94.6 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 543.8 |  |  |  | 18480 | -97.1 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.57e-10 A/um, SS 98.3 mV/dec, DIBL 44.0 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1247 |  |  |  | 25940 | -95.2 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1636 |  |  |  | 27030 | -93.9 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 480.9 |  |  |  | 15490 | -96.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.57e-10 A/um, SS 98.3 mV/dec, DIBL 44.0 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 572.8 |  |  |  | 16990 | -96.6 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.57e-10 A/um, SS 98.3 mV/dec, DIBL 44.0 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1035 |  | 51.87 |  | 21690 | -95.0 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.05e-10 A/um, SS 98.6 mV/dec, DIBL 74.7 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1036 |  | 478.9 |  | 34540 | -95.6 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1035 |  |  | 51.87 | 21690 | -95.0 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.05e-10 A/um, SS 98.6 mV/dec, DIBL 74.7 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1036 |  |  | 478.9 | 34540 | -95.6 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1713 | 1661 |  |  | 51.87 | 23940 | -92.8 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 1589 | 1110 |  |  | 478.9 | 36090 | -95.6 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2665 | 2614 |  |  | 51.87 | 27530 | -90.3 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 1741 | 1262 |  |  | 478.9 | 39440 | -95.6 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1713 | 1661 |  | 51.87 |  | 23940 | -92.8 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 1589 | 1110 |  | 478.9 |  | 36090 | -95.6 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2665 | 2614 |  | 51.87 |  | 27530 | -90.3 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 1741 | 1262 |  | 478.9 |  | 39440 | -95.6 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2665 | 2614 |  | 51.87 |  | 27530 | -90.3 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 1741 | 1262 |  | 478.9 |  | 39440 | -95.6 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 530.7 | 530.7 |  |  |  | 8431 | -93.7 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 79.75 |  |  |  | 1268 | -93.7 | 1 | X4 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 245.0 | 245.0 |  |  |  | 8170 | -97.0 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 371.6 | 371.6 |  |  |  | 9930 | -96.3 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1004 | 1004 |  |  |  | 10040 | -90.0 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 107.3 | 107.3 |  |  |  | 1101 | -90.2 | 1 | X8 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 397.0 | 397.0 |  |  |  | 16490 | -97.6 | 1 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 650.4 | 650.4 |  |  |  | 17160 | -96.2 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 2366 | 2366 |  |  |  | 13540 | -82.5 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 360.1 | 360.1 |  |  |  | 3506 | -89.7 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 2168 | 2168 |  |  |  | 43430 | -95.0 | 1 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 4761 | 4761 |  |  |  | 33300 | -85.7 | 1 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 4726 | 4726 |  |  |  | 23630 | -80.0 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 715.6 | 715.6 |  |  |  | 7508 | -90.5 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 4336 | 4336 |  |  |  | 78230 | -94.5 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 9522 | 9522 |  |  |  | 47540 | -80.0 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 486.7 | 486.7 |  |  |  | 6389 | -92.4 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 531.7 | 531.7 |  |  |  | 7309 | -92.7 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 522.0 | 522.0 |  |  |  | 7223 | -92.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 260.9 | 260.9 |  |  |  | 10000 | -97.4 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 572.7 | 572.7 |  |  |  | 11670 | -95.1 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 578.5 | 578.5 |  |  |  | 15580 | -96.3 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 312.7 | 312.7 |  |  |  | 7728 | -96.0 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 623.7 | 623.7 |  |  |  | 16470 | -96.2 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 222.6 | 222.6 |  |  |  | 8027 | -97.2 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 673.3 | 673.3 |  |  |  | 23770 | -97.2 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 157.0 | 157.0 |  |  |  | 2376 | -93.4 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 5.93e-11 A/um, SS 116.5 mV/dec, DIBL 68.1 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 241.8 | 241.8 |  |  |  | 15040 | -98.4 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 9.98e-11 A/um, SS 98.0 mV/dec, DIBL 40.4 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 51.84 | 0 | 51.84 |  |  | 697.4 | -92.6 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 714.9 | 0 | 714.9 |  |  | 16970 | -95.8 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 2.13e-10 A/um, SS 98.7 mV/dec, DIBL 78.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 202.8 | 0 | 202.8 |  |  | 4779 | -95.8 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 2857 | 0 | 2857 |  |  | 19340 | -85.2 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 405.6 | 0 | 405.6 |  |  | 10560 | -96.2 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 5713 | 0 | 5713 |  |  | 30800 | -81.5 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 812.0 | 0 | 812.0 |  |  | 23610 | -96.6 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.1e-11 A/um, SS 113.3 mV/dec, DIBL 65.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 11430 | 0 | 11430 |  |  | 47130 | -75.8 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 363.5 | 0 | 363.5 |  |  | 8540 | -95.7 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.05e-10 A/um, SS 98.6 mV/dec, DIBL 74.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 363.5 | 0 | 363.5 |  |  | 8540 | -95.7 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.05e-10 A/um, SS 98.6 mV/dec, DIBL 74.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 1004 | 0 | 1004 |  |  | 11390 | -91.2 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 580.2 | 0 | 580.2 |  |  | 8507 | -93.2 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 1956 | 0 | 1956 |  |  | 14480 | -86.5 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 681.6 | 0 | 681.6 |  |  | 10580 | -93.6 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 3911 | 0 | 3911 |  |  | 22230 | -82.4 | 1 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 1358 | 0 | 1358 |  |  | 19030 | -92.9 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 7821 | 0 | 7821 |  |  | 36220 | -78.4 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 2716 | 0 | 2716 |  |  | 35830 | -92.4 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.39e-10 A/um, SS 98.8 mV/dec, DIBL 90.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 4.379 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 1.01e-11 A/um, SS 107.3 mV/dec, DIBL 10.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 4.477 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 9.63e-12 A/um, SS 107.1 mV/dec, DIBL 12.0 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 4.672 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 1.1e-11 A/um, SS 112.0 mV/dec, DIBL 12.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 4.868 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 7.04e-12 A/um, SS 109.4 mV/dec, DIBL 11.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 5.259 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 3.96e-12 A/um, SS 107.4 mV/dec, DIBL 8.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 6.902 | 6.902 |  |  |  | 15.65 | -55.9 | 2 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.57e-10 A/um, SS 110.2 mV/dec, DIBL 68.8 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 157100000 | 157100000 |  |  |  | 178700000 | -12.1 | 4 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.57e-10 A/um, SS 110.2 mV/dec, DIBL 68.8 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 94.3%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 94.4% | no, kit median 94.4% over the 50% limit |
| section | 28 of 28 | 0 | 65 | 93.7% | no, kit median 93.7% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 92.9% |  |
| named | lpflow_isobufsrc_4 | 4 | 88.9% |  |
| named | lpflow_inputiso1p_1 | 4 | 95.4% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 81.7% |  |
| named | lpflow_inputisolatch_1 | 6 | 95.9% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 95.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 95.3% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 94.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 93.0% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 94.2% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 93.0% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 93.0% |  |
| section | lpflow_isobufsrc_1 | 4 | 95.0% |  |
| section | lpflow_isobufsrc_2 | 4 | 93.2% |  |
| section | lpflow_isobufsrc_8 | 4 | 87.7% |  |
| section | lpflow_isobufsrc_16 | 4 | 85.2% |  |
| section | lpflow_inputiso0n_1 | 4 | 92.7% |  |
| section | lpflow_inputiso0p_1 | 4 | 96.1% |  |
| section | lpflow_inputiso1n_1 | 4 | 97.2% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 94.2% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 90.5% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 88.8% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 86.2% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 95.7% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 92.2% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 90.0% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 87.6% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 85.4% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 34.0% |  |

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
| lpflow_bleeder_1 | 2 4 |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 9331 | 9331 | 766.3 |
| lpflow_isobufsrc_4 | 4, 4 positive | 14970 | 14970 | 1210 |
| lpflow_inputiso1p_1 | 4, 4 positive | 5674 | 5674 | 251.2 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 51100 | 51100 | 7755 |
| lpflow_inputisolatch_1 | 6, 6 positive | 21640 | 21640 | 978.6 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 28110 | 28110 | 1301 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 28110 | 28110 | 1301 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 30010 | 30010 | 1651 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 33490 | 33490 | 2203 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 30010 | 30010 | 1651 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 33490 | 33490 | 2203 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 33490 | 33490 | 2203 |
| lpflow_isobufsrc_1 | 4, 4 positive | 6950 | 6950 | 306.7 |
| lpflow_isobufsrc_2 | 4, 4 positive | 11200 | 11200 | 539.7 |
| lpflow_isobufsrc_8 | 4, 4 positive | 23440 | 23440 | 2414 |
| lpflow_isobufsrc_16 | 4, 4 positive | 39230 | 39230 | 4825 |
| lpflow_inputiso0n_1 | 4, 4 positive | 7731 | 7731 | 450.3 |
| lpflow_inputiso0p_1 | 4, 4 positive | 12860 | 12860 | 521.9 |
| lpflow_inputiso1n_1 | 4, 4 positive | 12300 | 12300 | 323.7 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 8832 | 8832 | 383.4 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 12060 | 12060 | 1530 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 20680 | 20680 | 3060 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 35370 | 35370 | 6120 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 8540 | 8540 | 363.5 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 9948 | 9948 | 792.1 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 12530 | 12530 | 1319 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 20630 | 20630 | 2634 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 36030 | 36030 | 5268 |
| lpflow_decapkapwr_3 | none | 4.379 |  | 0 |
| lpflow_decapkapwr_4 | none | 4.477 |  | 0 |
| lpflow_decapkapwr_6 | none | 4.672 |  | 0 |
| lpflow_decapkapwr_8 | none | 4.868 |  | 0 |
| lpflow_decapkapwr_12 | none | 5.259 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 89360000 | 89360000 | 78540000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 101.4 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1431 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 7821 | 79.8 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 7821 | 97.7 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2716 | 71.4 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 7821 | 83.1 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 51.84 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 714.9 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 202.8 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 2857 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 405.6 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 5713 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 812.0 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 11430 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 363.5 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 363.5 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 1004 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 580.2 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 1956 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 681.6 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 3911 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 1358 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 7821 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 2716 | 100.0 | none |

## Plain netlist study

The same states measured on the kit's plain SPICE, which gives no drain and source areas, graded against the same shipped values. The written library never uses it.

CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell. Not in the study sample, so not run here: lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_tap_2, lpflow_lsbuf_lh_isowell_tap_4, lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrc_2, lpflow_isobufsrc_8, lpflow_isobufsrc_16, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4, lpflow_clkinvkapwr_8, lpflow_clkinvkapwr_16, lpflow_clkbufkapwr_2, lpflow_clkbufkapwr_4, lpflow_clkbufkapwr_8, lpflow_clkbufkapwr_16, lpflow_decapkapwr_3, lpflow_decapkapwr_4, lpflow_decapkapwr_6, lpflow_decapkapwr_8, lpflow_decapkapwr_12.

| cell | state | extracted | plain | plain / extracted | plain error (%) | digit | note |
| --- | --- | ---: | ---: | ---: | ---: | :---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | 101.4 | 100.0 | 0.986 | -94.4 | 1 |  |
| lpflow_clkinvkapwr_2 | A=1 | 1431 | 1427 | 0.997 | -91.6 | 1 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1982 | 1977 | 0.998 | -84.5 | 1 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 184.2 | 170.8 | 0.927 | -86.5 | 1 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1087 | 1077 | 0.991 | -95.7 | 1 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1588 | 1573 | 0.99 | -92.4 | 1 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 580.5 | 575.6 | 0.991 | -94.6 | 1 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 148.6 | 143.3 | 0.964 | -96.3 | 1 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 170.7 | 166.2 | 0.974 | -97.6 | 1 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 105.1 | 100.1 | 0.952 | -92.3 | 1 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 9803 | 9786 | 0.998 | -80.0 | 1 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 8005 | 7980 | 0.997 | -78.7 | 1 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3803 | 3779 | 0.994 | -93.8 | 1 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 9410 | 9382 | 0.997 | -83.5 | 1 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1391 | 1376 | 0.99 | -94.7 | 1 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 543.8 | 532.2 | 0.979 | -97.1 | 1 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1247 | 1233 | 0.988 | -95.2 | 1 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1636 | 1623 | 0.992 | -94.0 | 1 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 480.9 | 468.2 | 0.974 | -97.0 | 1 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 572.8 | 559.9 | 0.978 | -96.7 | 1 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1087 | 1074 | 0.987 | -95.0 | 1 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1514 | 1499 | 0.99 | -95.7 | 1 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1087 | 1074 | 0.987 | -95.0 | 1 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1514 | 1499 | 0.99 | -95.7 | 1 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 530.7 | 525.6 | 0.99 | -93.8 | 1 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 79.75 | 73.91 | 0.927 | -94.2 | 1 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 245.0 | 241.3 | 0.985 | -97.0 | 1 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 371.6 | 365.4 | 0.984 | -96.3 | 1 |  |
| lpflow_clkbufkapwr_1 | A=0 | 363.5 | 358.6 | 0.986 | -95.8 | 1 |  |
| lpflow_clkbufkapwr_1 | A=1 | 363.5 | 358.6 | 0.986 | -95.8 | 1 |  |
| lpflow_bleeder_1 | SHORT=0 | 6.902 | 3.888 | 0.563 | -75.2 | 1 |  |
| lpflow_bleeder_1 | SHORT=1 | 157100000 | 157100000 | 1 | -12.1 | 4 |  |

Kit median of the plain netlist: 94.6% (extracted: 94.3%).

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

The temperature at which each state's figure, swept at ff and 1.95 V (reports/temperature.md), meets the shipped value. Between two steps the sweep is read as an Arrhenius line, straight in ln P against 1/T. A graded state of a cell that the study did not sweep is listed as not swept, and such a cell must lie outside the study sample. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | state | shipped | utdrip at the corner | meets at (C) | note |
| --- | --- | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 2.394e+04 | 1713 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.609e+04 | 1589 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.753e+04 | 2665 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.944e+04 | 1741 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 2.394e+04 | 1713 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 3.609e+04 | 1589 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2.753e+04 | 2665 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 3.944e+04 | 1741 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2.753e+04 | 2665 | | not swept, not in the study sample |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 3.944e+04 | 1741 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1.004e+04 | 1004 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 1101 | 107.3 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 1.649e+04 | 397 | | not swept, not in the study sample |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 1.716e+04 | 650.4 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 1.354e+04 | 2366 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 3506 | 360.1 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 4.343e+04 | 2168 | | not swept, not in the study sample |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 3.33e+04 | 4761 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 2.363e+04 | 4726 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 7508 | 715.6 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 7.823e+04 | 4336 | | not swept, not in the study sample |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 4.754e+04 | 9522 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 6389 | 486.7 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 7309 | 531.7 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 7223 | 522 | | not swept, not in the study sample |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 1e+04 | 260.9 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 1.167e+04 | 572.7 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 1.558e+04 | 578.5 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 7728 | 312.7 | | not swept, not in the study sample |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 1.647e+04 | 623.7 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 8027 | 222.6 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 2.377e+04 | 673.3 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 2376 | 157 | | not swept, not in the study sample |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 1.504e+04 | 241.8 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=0 | 697.4 | 51.84 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_1 | A=1 | 1.697e+04 | 714.9 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=0 | 4779 | 202.8 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_4 | A=1 | 1.934e+04 | 2857 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=0 | 1.056e+04 | 405.6 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_8 | A=1 | 3.08e+04 | 5713 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=0 | 2.361e+04 | 812 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_16 | A=1 | 4.713e+04 | 1.143e+04 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=0 | 1.139e+04 | 1004 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_2 | A=1 | 8507 | 580.2 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=0 | 1.448e+04 | 1956 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_4 | A=1 | 1.058e+04 | 681.6 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=0 | 2.223e+04 | 3911 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_8 | A=1 | 1.903e+04 | 1358 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=0 | 3.622e+04 | 7821 | | not swept, not in the study sample |
| lpflow_clkbufkapwr_16 | A=1 | 3.583e+04 | 2716 | | not swept, not in the study sample |
| lpflow_decapkapwr_3 | always | 4.379 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_4 | always | 4.477 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_6 | always | 4.672 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_8 | always | 4.868 | 0 | | not swept, not in the study sample |
| lpflow_decapkapwr_12 | always | 5.259 | 0 | | not swept, not in the study sample |
| lpflow_clkinvkapwr_2 | A=0 | 1771 | 101.4 | 174.1 |  |
| lpflow_clkinvkapwr_2 | A=1 | 1.689e+04 | 1431 | 141.2 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1.276e+04 | 1982 | 130.5 |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 1269 | 184.2 | 136.7 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 2.521e+04 | 1087 | 164.8 |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 2.066e+04 | 1588 | 142.1 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 1.062e+04 | 580.5 | 151.7 |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 3893 | 148.6 | 168.5 |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 6883 | 170.7 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 1301 | 105.1 | 156.9 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 4.898e+04 | 9803 | 126.0 |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 3.749e+04 | 8005 | 124.9 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 6.105e+04 | 3803 | 152.3 |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5.687e+04 | 9410 | 129.1 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.592e+04 | 1391 | 152.9 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.848e+04 | 543.8 | 173.5 |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.594e+04 | 1247 | 153.6 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.703e+04 | 1636 | 152.7 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.549e+04 | 480.9 | 172.3 |  |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.699e+04 | 572.8 | 168.2 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 2.169e+04 | 1087 | 158.5 |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 3.454e+04 | 1514 | 158.3 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 2.169e+04 | 1087 | 158.5 |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.454e+04 | 1514 | 158.3 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 8431 | 530.7 | 147.8 |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 1268 | 79.75 | 154.8 |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 8170 | 245 |  | meets nowhere from -40 to 175 C (the model stays below the shipped value) |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 9930 | 371.6 | 157.1 |  |
| lpflow_clkbufkapwr_1 | A=0 | 8540 | 363.5 | 156.8 |  |
| lpflow_clkbufkapwr_1 | A=1 | 8540 | 363.5 | 156.8 |  |
| lpflow_bleeder_1 | SHORT=0 | 15.65 | 6.902 | 113.3 |  |
| lpflow_bleeder_1 | SHORT=1 | 1.787e+08 | 1.571e+08 | 37.2 |  |

55 graded states of cells outside the study sample were not swept and are left out of the figures below.
30 of 32 states meet their shipped value, at a median of 154.2 C against the corner's 100 C, spread from 37.2 to 174.1 C (quartiles 140.1 and 158.5 C).
Every state taken at 154.2 C would give a kit median of 37.4% over 32 states, against 94.3% as measured.

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.085 | A inverted | 1.065 | -0.979 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.153 | SLEEP inverted | 0.320 | -0.167 | 0.324 | no |  |
| lpflow_inputiso1p_1 | 0.163 | A from SLEEP, SLEEP from A | 0.133 | 0.030 | 0.344 | no |  |
| lpflow_isobufsrckapwr_16 | 0.055 | A from SLEEP, SLEEP from A | 0.092 | -0.036 | 0.245 | no |  |
| lpflow_inputisolatch_1 | 0.119 | D from Q, Q from D | 0.119 | 0.000 | 0.224 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.029 | A inverted | 0.173 | -0.144 | 0.144 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.029 | A inverted | 0.173 | -0.144 | 0.144 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.105 | A inverted | 0.073 | 0.033 | 0.033 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.170 | A inverted | 0.014 | 0.156 | 0.185 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.105 | A inverted | 0.073 | 0.033 | 0.033 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.170 | A inverted | 0.014 | 0.156 | 0.185 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.170 | A inverted | 0.014 | 0.156 | 0.185 | no |  |
| lpflow_isobufsrc_1 | 0.113 | SLEEP inverted | 0.341 | -0.228 | 0.244 | no |  |
| lpflow_isobufsrc_2 | 0.211 | SLEEP inverted | 0.283 | -0.073 | 0.291 | no |  |
| lpflow_isobufsrc_8 | 0.115 | SLEEP inverted | 0.307 | -0.192 | 0.319 | no |  |
| lpflow_isobufsrc_16 | 0.161 | A from SLEEP, SLEEP from A | 0.230 | -0.069 | 0.318 | no |  |
| lpflow_inputiso0n_1 | 0.011 | A from SLEEP_B, SLEEP_B from A | 0.014 | -0.003 | 0.301 | no |  |
| lpflow_inputiso0p_1 | 0.019 | A inverted | 0.087 | -0.068 | 0.238 | no |  |
| lpflow_inputiso1n_1 | 0.123 | A from SLEEP_B, SLEEP_B from A | 0.312 | -0.189 | 0.314 | no |  |
| lpflow_clkinvkapwr_1 | 0.123 | A inverted | 1.263 | -1.140 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.271 | A inverted | 0.878 | -0.607 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.342 | A inverted | 0.807 | -0.465 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 0.424 | A inverted | 0.724 | -0.300 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | -0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.056 | A inverted | 0.182 | -0.127 | 0.238 | no |  |
| lpflow_clkbufkapwr_4 | 0.161 | A inverted | 0.297 | -0.137 | 0.458 | no |  |
| lpflow_clkbufkapwr_8 | 0.196 | A inverted | 0.263 | -0.067 | 0.459 | no |  |
| lpflow_clkbufkapwr_16 | 0.227 | A inverted | 0.232 | -0.005 | 0.459 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.150 | SHORT inverted | 7.207 | -7.058 | 0.000 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 1087 | 1087 | 51.87 | 51.87 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 1514 | 1514 | 478.9 | 478.9 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 1713 | 1713 | 51.87 | 51.87 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 1589 | 1589 | 478.9 | 478.9 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 2665 | 2665 | 51.87 | 51.87 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 1741 | 1741 | 478.9 | 478.9 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 4.379 | -100.0 | 1.46 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 4.477 | -100.0 | 1.12 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 4.672 | -100.0 | 0.779 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 4.868 | -100.0 | 0.608 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 5.259 | -100.0 | 0.438 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 6.902 | 15.65 | -55.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 157100000 | 178700000 | -12.1 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 89360000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 101.4 | 1431 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 2716 | 7821 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 184.2 | 1982 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 51.84 | 714.9 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 202.8 | 2857 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 405.6 | 5713 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 812.0 | 11430 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 363.5 | 363.5 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 580.2 | 1004 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 681.6 | 1956 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 1358 | 3911 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 2716 | 7821 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 51.84 | 1 | 697.4 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 101.4 | 1.96 | 1771 | 2.54 |
| lpflow_clkinvkapwr | A=0 | 4 | 202.8 | 3.91 | 4779 | 6.85 |
| lpflow_clkinvkapwr | A=0 | 8 | 405.6 | 7.82 | 10560 | 15.1 |
| lpflow_clkinvkapwr | A=0 | 16 | 812.0 | 15.7 | 23610 | 33.8 |
| lpflow_clkinvkapwr | A=1 | 1 | 714.9 | 1 | 16970 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 1431 | 2 | 16890 | 0.996 |
| lpflow_clkinvkapwr | A=1 | 4 | 2857 | 4 | 19340 | 1.14 |
| lpflow_clkinvkapwr | A=1 | 8 | 5713 | 7.99 | 30800 | 1.82 |
| lpflow_clkinvkapwr | A=1 | 16 | 11430 | 16 | 47130 | 2.78 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 530.7 | 1 | 8431 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 1004 | 1.89 | 10040 | 1.19 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 1982 | 3.74 | 12760 | 1.51 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 2366 | 4.46 | 13540 | 1.61 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 4726 | 8.91 | 23630 | 2.8 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 79.75 | 1 | 1268 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 107.3 | 1.35 | 1101 | 0.868 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 184.2 | 2.31 | 1269 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 360.1 | 4.52 | 3506 | 2.77 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 715.6 | 8.97 | 7508 | 5.92 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 245.0 | 1 | 8170 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 397.0 | 1.62 | 16490 | 2.02 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 1087 | 4.44 | 25210 | 3.09 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 2168 | 8.85 | 43430 | 5.32 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4336 | 17.7 | 78230 | 9.57 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 371.6 | 1 | 9930 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 650.4 | 1.75 | 17160 | 1.73 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 1588 | 4.28 | 20660 | 2.08 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 4761 | 12.8 | 33300 | 3.35 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 9522 | 25.6 | 47540 | 4.79 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 1087 | 1 | 21690 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 1713 | 1.58 | 23940 | 1.1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2665 | 2.45 | 27530 | 1.27 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 1514 | 1 | 34540 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 1589 | 1.05 | 36090 | 1.04 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1741 | 1.15 | 39440 | 1.14 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 1087 | 1 | 21690 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 1713 | 1.58 | 23940 | 1.1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2665 | 2.45 | 27530 | 1.27 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 1514 | 1 | 34540 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 1589 | 1.05 | 36090 | 1.04 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1741 | 1.15 | 39440 | 1.14 |
| lpflow_clkbufkapwr | A=0 | 1 | 363.5 | 1 | 8540 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 1004 | 2.76 | 11390 | 1.33 |
| lpflow_clkbufkapwr | A=0 | 4 | 1956 | 5.38 | 14480 | 1.7 |
| lpflow_clkbufkapwr | A=0 | 8 | 3911 | 10.8 | 22230 | 2.6 |
| lpflow_clkbufkapwr | A=0 | 16 | 7821 | 21.5 | 36220 | 4.24 |
| lpflow_clkbufkapwr | A=1 | 1 | 363.5 | 1 | 8540 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 580.2 | 1.6 | 8507 | 0.996 |
| lpflow_clkbufkapwr | A=1 | 4 | 681.6 | 1.88 | 10580 | 1.24 |
| lpflow_clkbufkapwr | A=1 | 8 | 1358 | 3.74 | 19030 | 2.23 |
| lpflow_clkbufkapwr | A=1 | 16 | 2716 | 7.47 | 35830 | 4.2 |
| lpflow_decapkapwr | always | 3 | 0 |  | 4.379 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 4.477 | 1.02 |
| lpflow_decapkapwr | always | 6 | 0 |  | 4.672 | 1.07 |
| lpflow_decapkapwr | always | 8 | 0 |  | 4.868 | 1.11 |
| lpflow_decapkapwr | always | 12 | 0 |  | 5.259 | 1.2 |

Not monotonic in drive strength:

- lpflow_clkinvkapwr A=1, shipped: _2 (16890 pW) under _1 (16970 pW).
- lpflow_isobufsrc A=0 SLEEP=1, shipped: _2 (1101 pW) under _1 (1268 pW).
- lpflow_clkbufkapwr A=1, shipped: _2 (8507 pW) under _1 (8540 pW).

The largest departure from the kit's scaling is lpflow_clkinvkapwr A=1 at _16: 16 times the weakest drive here against 2.78 shipped (0.76 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 16 | 16 | 2.78 | 0.76 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 25.6 | 4.79 | 0.73 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.45 | 1.27 | 0.29 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.45 | 1.27 | 0.29 |
| lpflow_clkbufkapwr | A=0 | 16 | 21.5 | 4.24 | 0.71 |
