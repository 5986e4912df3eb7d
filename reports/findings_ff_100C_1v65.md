# Leakage findings at ff_100C_1v65

Run: `python -m utdrip.compare --corner ff_100C_1v65, 2026-12-21 13:26 UTC`

We grade the state leakage measured in ngspice (build/states/ff_100C_1v65.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v65.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 67.60 | 0 | 67.60 |  |  | 1138 | -94.1 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 758.6 | 0 | 758.6 |  |  | 9362 | -91.9 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1061 | 1061 |  |  |  | 6963 | -84.8 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 110.9 | 110.9 |  |  |  | 880.7 | -87.4 | 1 | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 660.9 | 660.9 |  |  |  | 15260 | -95.7 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 880.0 | 880.0 |  |  |  | 11800 | -92.5 | 1 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 322.2 | 322.2 |  |  |  | 6163 | -94.8 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 101.9 | 101.9 |  |  |  | 2457 | -95.9 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 111.7 | 111.7 |  |  |  | 4270 | -97.4 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 68.09 | 68.09 |  |  |  | 899.3 | -92.4 | 1 | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 5230 | 1061 | 4169 |  |  | 26800 | -80.5 | 1 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 4280 | 110.9 | 4169 |  |  | 20710 | -79.3 | 1 | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2210 | 660.9 | 1549 |  |  | 37250 | -94.1 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 5049 | 880.0 | 4169 |  |  | 31640 | -84.0 | 1 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 796.0 | 796.0 |  |  |  | 14510 | -94.5 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | level kept in 4 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 363.7 | 363.7 |  |  |  | 10830 | -96.6 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.26e-10 A/um, SS 98.2 mV/dec, DIBL 46.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 705.5 | 705.5 |  |  |  | 14530 | -95.1 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 954.3 | 954.3 |  |  |  | 15210 | -93.7 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 322.1 | 322.1 |  |  |  | 9089 | -96.5 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.26e-10 A/um, SS 98.2 mV/dec, DIBL 46.3 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 377.3 | 377.3 |  |  |  | 9797 | -96.1 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.26e-10 A/um, SS 98.2 mV/dec, DIBL 46.3 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 666.4 | 631.7 |  | 34.79 |  | 12690 | -94.7 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.42e-10 A/um, SS 98.5 mV/dec, DIBL 78.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 886.2 | 631.7 |  | 254.4 |  | 20050 | -95.6 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 666.4 | 631.7 |  |  | 34.79 | 12690 | -94.7 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.42e-10 A/um, SS 98.5 mV/dec, DIBL 78.5 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 886.2 | 631.7 |  |  | 254.4 | 20050 | -95.6 | 1 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 983.0 | 948.2 |  |  | 34.79 | 13880 | -92.9 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 936.0 | 681.6 |  |  | 254.4 | 21040 | -95.6 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 1487 | 1452 |  |  | 34.79 | 15740 | -90.6 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 1038 | 783.3 |  |  | 254.4 | 23180 | -95.5 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 983.0 | 948.2 |  | 34.79 |  | 13880 | -92.9 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 936.0 | 681.6 |  | 254.4 |  | 21040 | -95.6 | 1 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 1487 | 1452 |  | 34.79 |  | 15740 | -90.6 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 1038 | 783.3 |  | 254.4 |  | 23180 | -95.5 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 1487 | 1452 |  | 34.79 |  | 15740 | -90.6 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 1038 | 783.3 |  | 254.4 |  | 23180 | -95.5 | 1 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 289.1 | 289.1 |  |  |  | 4809 | -94.0 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 50.55 | 50.55 |  |  |  | 863.7 | -94.1 | 1 | X4 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 161.1 | 161.1 |  |  |  | 5090 | -96.8 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 216.9 | 216.9 |  |  |  | 5980 | -96.4 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 538.9 | 538.9 |  |  |  | 5586 | -90.4 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 65.90 | 65.90 |  |  |  | 768.6 | -91.4 | 1 | X8 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 262.8 | 262.8 |  |  |  | 10420 | -97.5 | 1 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 374.5 | 374.5 |  |  |  | 10480 | -96.4 | 1 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 1348 | 1348 |  |  |  | 7775 | -82.7 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 214.9 | 214.9 |  |  |  | 2333 | -90.8 | 1 | X6 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 1317 | 1317 |  |  |  | 26590 | -95.0 | 1 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 2521 | 2521 |  |  |  | 18200 | -86.2 | 1 | X33 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 2692 | 2692 |  |  |  | 13630 | -80.2 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 426.0 | 426.0 |  |  |  | 4935 | -91.4 | 1 | X10 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 2635 | 2635 |  |  |  | 48420 | -94.6 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 5042 | 5042 |  |  |  | 25530 | -80.3 | 1 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 260.8 | 260.8 |  |  |  | 3574 | -92.7 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 290.0 | 290.0 |  |  |  | 4155 | -93.0 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 283.7 | 283.7 |  |  |  | 4099 | -93.1 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 168.9 | 168.9 |  |  |  | 6163 | -97.3 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 317.5 | 317.5 |  |  |  | 6753 | -95.3 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 319.4 | 319.4 |  |  |  | 9139 | -96.5 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 203.6 | 203.6 |  |  |  | 4745 | -95.7 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 348.6 | 348.6 |  |  |  | 9699 | -96.4 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 146.5 | 146.5 |  |  |  | 5007 | -97.1 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 381.5 | 381.5 |  |  |  | 14390 | -97.3 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 102.9 | 102.9 |  |  |  | 1594 | -93.5 | 1 | X3 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 4.67e-11 A/um, SS 115.5 mV/dec, DIBL 74.1 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 161.6 | 161.6 |  |  |  | 9467 | -98.3 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 8.18e-11 A/um, SS 98.0 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 34.76 | 0 | 34.76 |  |  | 447.2 | -92.2 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 401.6 | 0 | 401.6 |  |  | 9084 | -95.6 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 1.44e-10 A/um, SS 98.6 mV/dec, DIBL 82.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 135.2 | 0 | 135.2 |  |  | 3082 | -95.6 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 1513 | 0 | 1513 |  |  | 10470 | -85.5 | 1 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 270.4 | 0 | 270.4 |  |  | 6821 | -96.0 | 1 | X19 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 3025 | 0 | 3025 |  |  | 16540 | -81.7 | 1 | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 541.4 | 0 | 541.4 |  |  | 15260 | -96.5 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.79e-11 A/um, SS 112.4 mV/dec, DIBL 71.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 6051 | 0 | 6051 |  |  | 25020 | -75.8 | 1 | X24 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 212.8 | 0 | 212.8 |  |  | 4852 | -95.6 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.42e-10 A/um, SS 98.5 mV/dec, DIBL 78.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 212.8 | 0 | 212.8 |  |  | 4852 | -95.6 | 1 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.42e-10 A/um, SS 98.5 mV/dec, DIBL 78.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 539.0 | 0 | 539.0 |  |  | 6380 | -91.6 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 321.9 | 0 | 321.9 |  |  | 4923 | -93.5 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 1043 | 0 | 1043 |  |  | 7954 | -86.9 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 389.6 | 0 | 389.6 |  |  | 6313 | -93.8 | 1 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 2084 | 0 | 2084 |  |  | 12170 | -82.9 | 1 | X17 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 774.6 | 0 | 774.6 |  |  | 11530 | -93.3 | 1 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 4169 | 0 | 4169 |  |  | 19830 | -79.0 | 1 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 1549 | 0 | 1549 |  |  | 21980 | -93.0 | 1 | X6 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.52e-10 A/um, SS 98.7 mV/dec, DIBL 94.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 3.210 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 9.78e-12 A/um, SS 107.3 mV/dec, DIBL 11.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 3.293 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 9.27e-12 A/um, SS 107.1 mV/dec, DIBL 13.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 3.458 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 1.06e-11 A/um, SS 112.0 mV/dec, DIBL 13.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 3.624 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 6.78e-12 A/um, SS 109.4 mV/dec, DIBL 12.1 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 3.955 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 3.85e-12 A/um, SS 107.4 mV/dec, DIBL 9.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 5.774 | 5.774 |  |  |  | 13.07 | -55.8 | 2 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 2.75e-10 A/um, SS 108.9 mV/dec, DIBL 74.3 mV/V |  |
| lpflow_bleeder_1 | SHORT=1 | 90400000 | 90400000 |  |  |  | 109100000 | -17.1 | 4 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 2.75e-10 A/um, SS 108.9 mV/dec, DIBL 74.3 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 94.1%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 94.3% | no, kit median 94.3% over the 50% limit |
| section | 28 of 28 | 0 | 65 | 94.1% | no, kit median 94.1% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 93.0% |  |
| named | lpflow_isobufsrc_4 | 4 | 90.0% |  |
| named | lpflow_inputiso1p_1 | 4 | 95.3% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 82.3% |  |
| named | lpflow_inputisolatch_1 | 6 | 95.6% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 95.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 95.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 94.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 93.0% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 94.2% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 93.0% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 93.0% |  |
| section | lpflow_isobufsrc_1 | 4 | 95.3% |  |
| section | lpflow_isobufsrc_2 | 4 | 93.9% |  |
| section | lpflow_isobufsrc_8 | 4 | 88.5% |  |
| section | lpflow_isobufsrc_16 | 4 | 85.8% |  |
| section | lpflow_inputiso0n_1 | 4 | 93.0% |  |
| section | lpflow_inputiso0p_1 | 4 | 96.1% |  |
| section | lpflow_inputiso1n_1 | 4 | 97.2% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 93.9% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 90.6% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 88.9% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 86.1% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 95.6% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 92.5% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 90.4% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 88.1% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 86.0% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 36.5% |  |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 5250 | 5250 | 413.1 |
| lpflow_isobufsrc_4 | 4, 4 positive | 8727 | 8727 | 678.1 |
| lpflow_inputiso1p_1 | 4, 4 positive | 3447 | 3447 | 151.0 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 29100 | 29100 | 4192 |
| lpflow_inputisolatch_1 | 6, 6 positive | 12330 | 12330 | 586.5 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 16370 | 16370 | 776.3 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 16370 | 16370 | 776.3 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 17460 | 17460 | 959.5 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 19460 | 19460 | 1262 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 17460 | 17460 | 959.5 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 19460 | 19460 | 1262 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 19460 | 19460 | 1262 |
| lpflow_isobufsrc_1 | 4, 4 positive | 4185 | 4185 | 179.4 |
| lpflow_isobufsrc_2 | 4, 4 positive | 6813 | 6813 | 310.5 |
| lpflow_isobufsrc_8 | 4, 4 positive | 13730 | 13730 | 1350 |
| lpflow_isobufsrc_16 | 4, 4 positive | 23130 | 23130 | 2699 |
| lpflow_inputiso0n_1 | 4, 4 positive | 4498 | 4498 | 250.9 |
| lpflow_inputiso0p_1 | 4, 4 positive | 7584 | 7584 | 297.3 |
| lpflow_inputiso1n_1 | 4, 4 positive | 7613 | 7613 | 198.1 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 4766 | 4766 | 218.2 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 6774 | 6774 | 823.9 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 11680 | 11680 | 1648 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 20140 | 20140 | 3296 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 4852 | 4852 | 212.8 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 5651 | 5651 | 430.5 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 7134 | 7134 | 716.4 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 11850 | 11850 | 1430 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 20910 | 20910 | 2859 |
| lpflow_decapkapwr_3 | none | 3.210 |  | 0 |
| lpflow_decapkapwr_4 | none | 3.293 |  | 0 |
| lpflow_decapkapwr_6 | none | 3.458 |  | 0 |
| lpflow_decapkapwr_8 | none | 3.624 |  | 0 |
| lpflow_decapkapwr_12 | none | 3.955 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 54560000 | 54560000 | 45200000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 67.60 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 758.6 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 4169 | 79.7 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 4169 | 97.4 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 1549 | 70.1 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 4169 | 82.6 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 34.76 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 401.6 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 135.2 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 1513 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 270.4 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 3025 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 541.4 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 6051 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 212.8 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 212.8 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 539.0 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 321.9 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 1043 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 389.6 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 2084 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 774.6 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 4169 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 1549 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ff and 1.65 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.067 | A inverted | 0.983 | -0.915 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.155 | SLEEP inverted | 0.279 | -0.124 | 0.322 | no |  |
| lpflow_inputiso1p_1 | 0.131 | A from SLEEP, SLEEP from A | 0.111 | 0.020 | 0.311 | no |  |
| lpflow_isobufsrckapwr_16 | 0.056 | A from SLEEP, SLEEP from A | 0.087 | -0.031 | 0.258 | no |  |
| lpflow_inputisolatch_1 | 0.095 | D from Q, Q from D | 0.095 | 0.000 | 0.274 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.038 | A inverted | 0.161 | -0.124 | 0.124 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.038 | A inverted | 0.161 | -0.124 | 0.124 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.101 | A inverted | 0.080 | 0.021 | 0.021 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.162 | A inverted | 0.006 | 0.156 | 0.156 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.101 | A inverted | 0.080 | 0.021 | 0.021 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.162 | A inverted | 0.006 | 0.156 | 0.156 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.162 | A inverted | 0.006 | 0.156 | 0.156 | no |  |
| lpflow_isobufsrc_1 | 0.110 | SLEEP inverted | 0.304 | -0.194 | 0.252 | no |  |
| lpflow_isobufsrc_2 | 0.216 | SLEEP inverted | 0.242 | -0.026 | 0.300 | no |  |
| lpflow_isobufsrc_8 | 0.137 | SLEEP inverted | 0.268 | -0.130 | 0.316 | no |  |
| lpflow_isobufsrc_16 | 0.180 | A from SLEEP, SLEEP from A | 0.216 | -0.036 | 0.314 | no |  |
| lpflow_inputiso0n_1 | 0.012 | A from SLEEP_B, SLEEP_B from A | 0.014 | -0.003 | 0.235 | no |  |
| lpflow_inputiso0p_1 | 0.045 | A inverted | 0.051 | -0.007 | 0.227 | no |  |
| lpflow_inputiso1n_1 | 0.117 | A inverted | 0.277 | -0.160 | 0.299 | no |  |
| lpflow_clkinvkapwr_1 | 0.123 | A inverted | 1.185 | -1.063 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.259 | A inverted | 0.790 | -0.531 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.332 | A inverted | 0.717 | -0.385 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 0.417 | A inverted | 0.631 | -0.215 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | -0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.056 | A inverted | 0.168 | -0.113 | 0.224 | no |  |
| lpflow_clkbufkapwr_4 | 0.164 | A inverted | 0.264 | -0.100 | 0.428 | no |  |
| lpflow_clkbufkapwr_8 | 0.203 | A inverted | 0.227 | -0.024 | 0.430 | no |  |
| lpflow_clkbufkapwr_16 | 0.237 | A inverted | 0.193 | 0.045 | 0.430 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.137 | SHORT inverted | 7.058 | -6.922 | 0.000 | no |  |

No relabelling beats the labels as shipped by more than the search gains on correctly labelled data.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

No shipped state equals a single rail's share within the band while its total misses it.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 666.4 | 666.4 | 34.79 | 34.79 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 886.2 | 886.2 | 254.4 | 254.4 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 983.0 | 983.0 | 34.79 | 34.79 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 936.0 | 936.0 | 254.4 | 254.4 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 1487 | 1487 | 34.79 | 34.79 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 1038 | 1038 | 254.4 | 254.4 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 3.210 | -100.0 | 1.07 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 3.293 | -100.0 | 0.823 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 3.458 | -100.0 | 0.576 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 3.624 | -100.0 | 0.453 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 3.955 | -100.0 | 0.33 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 5.774 | 13.07 | -55.8 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 90400000 | 109100000 | -17.1 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 54560000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 67.60 | 758.6 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 1549 | 4169 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 110.9 | 1061 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 34.76 | 401.6 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 135.2 | 1513 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 270.4 | 3025 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 541.4 | 6051 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 212.8 | 212.8 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 321.9 | 539.0 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 389.6 | 1043 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 774.6 | 2084 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 1549 | 4169 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 34.76 | 1 | 447.2 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 67.60 | 1.94 | 1138 | 2.55 |
| lpflow_clkinvkapwr | A=0 | 4 | 135.2 | 3.89 | 3082 | 6.89 |
| lpflow_clkinvkapwr | A=0 | 8 | 270.4 | 7.78 | 6821 | 15.3 |
| lpflow_clkinvkapwr | A=0 | 16 | 541.4 | 15.6 | 15260 | 34.1 |
| lpflow_clkinvkapwr | A=1 | 1 | 401.6 | 1 | 9084 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 758.6 | 1.89 | 9362 | 1.03 |
| lpflow_clkinvkapwr | A=1 | 4 | 1513 | 3.77 | 10470 | 1.15 |
| lpflow_clkinvkapwr | A=1 | 8 | 3025 | 7.53 | 16540 | 1.82 |
| lpflow_clkinvkapwr | A=1 | 16 | 6051 | 15.1 | 25020 | 2.75 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 289.1 | 1 | 4809 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 538.9 | 1.86 | 5586 | 1.16 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 1061 | 3.67 | 6963 | 1.45 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 1348 | 4.66 | 7775 | 1.62 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 2692 | 9.31 | 13630 | 2.83 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 50.55 | 1 | 863.7 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 65.90 | 1.3 | 768.6 | 0.89 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 110.9 | 2.19 | 880.7 | 1.02 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 214.9 | 4.25 | 2333 | 2.7 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 426.0 | 8.43 | 4935 | 5.71 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 161.1 | 1 | 5090 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 262.8 | 1.63 | 10420 | 2.05 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 660.9 | 4.1 | 15260 | 3 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 1317 | 8.17 | 26590 | 5.22 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 2635 | 16.3 | 48420 | 9.51 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 216.9 | 1 | 5980 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 374.5 | 1.73 | 10480 | 1.75 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 880.0 | 4.06 | 11800 | 1.97 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 2521 | 11.6 | 18200 | 3.04 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 5042 | 23.2 | 25530 | 4.27 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 666.4 | 1 | 12690 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 983.0 | 1.47 | 13880 | 1.09 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 1487 | 2.23 | 15740 | 1.24 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 886.2 | 1 | 20050 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 936.0 | 1.06 | 21040 | 1.05 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1038 | 1.17 | 23180 | 1.16 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 666.4 | 1 | 12690 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 983.0 | 1.47 | 13880 | 1.09 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 1487 | 2.23 | 15740 | 1.24 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 886.2 | 1 | 20050 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 936.0 | 1.06 | 21040 | 1.05 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1038 | 1.17 | 23180 | 1.16 |
| lpflow_clkbufkapwr | A=0 | 1 | 212.8 | 1 | 4852 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 539.0 | 2.53 | 6380 | 1.31 |
| lpflow_clkbufkapwr | A=0 | 4 | 1043 | 4.9 | 7954 | 1.64 |
| lpflow_clkbufkapwr | A=0 | 8 | 2084 | 9.8 | 12170 | 2.51 |
| lpflow_clkbufkapwr | A=0 | 16 | 4169 | 19.6 | 19830 | 4.09 |
| lpflow_clkbufkapwr | A=1 | 1 | 212.8 | 1 | 4852 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 321.9 | 1.51 | 4923 | 1.01 |
| lpflow_clkbufkapwr | A=1 | 4 | 389.6 | 1.83 | 6313 | 1.3 |
| lpflow_clkbufkapwr | A=1 | 8 | 774.6 | 3.64 | 11530 | 2.38 |
| lpflow_clkbufkapwr | A=1 | 16 | 1549 | 7.28 | 21980 | 4.53 |
| lpflow_decapkapwr | always | 3 | 0 |  | 3.210 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 3.293 | 1.03 |
| lpflow_decapkapwr | always | 6 | 0 |  | 3.458 | 1.08 |
| lpflow_decapkapwr | always | 8 | 0 |  | 3.624 | 1.13 |
| lpflow_decapkapwr | always | 12 | 0 |  | 3.955 | 1.23 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=1, shipped: _2 (768.6 pW) under _1 (863.7 pW).

The largest departure from the kit's scaling is lpflow_clkinvkapwr A=1 at _16: 15.1 times the weakest drive here against 2.75 shipped (0.74 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=1 | 16 | 15.1 | 2.75 | 0.74 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 23.2 | 4.27 | 0.74 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.23 | 1.24 | 0.25 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.23 | 1.24 | 0.25 |
| lpflow_clkbufkapwr | A=0 | 16 | 19.6 | 4.09 | 0.68 |
