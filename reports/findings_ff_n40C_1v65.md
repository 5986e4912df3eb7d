# Leakage findings at ff_n40C_1v65

Run: `python -m utdrip.compare --corner ff_n40C_1v65, 2026-12-21 13:25 UTC`

We grade the state leakage measured in ngspice (build/states/ff_n40C_1v65.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v65.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.003028 | 0 | 0.003028 |  |  | 0.09743 | -96.9 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.18e-15 A/um, SS 70.2 mV/dec, DIBL 50.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 3.406 | 0 | 3.406 |  |  | 2.308 | +47.6 | 7 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 4.545 | 4.545 |  |  |  | 3.076 | +47.8 | 7 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 4.545 | 4.545 |  |  |  | 3.072 | +48.0 | 7 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1.165 | 1.165 |  |  |  | 0.9448 | +23.3 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1.199 | 1.199 |  |  |  | 0.9499 | +26.2 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 1.138 | 1.138 |  |  |  | 0.8994 | +26.6 | 6 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.02408 | 0.02408 |  |  |  | 0.02178 | +10.6 | 6 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1.071 | 1.071 |  |  |  | 0.02133 | +4920.3 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 1.071 | 1.071 |  |  |  | 0.01601 | +6588.2 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 22.72 | 4.545 | 18.17 |  |  | 15.69 | +44.8 | 7 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 22.72 | 4.545 | 18.17 |  |  | 86.40 | -73.7 | 1 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 5.731 | 1.165 | 4.566 |  |  | 5.735 | -0.1 | 5 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 19.37 | 1.199 | 18.17 |  |  | 13.56 | +42.8 | 7 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 2.840 | 2.840 |  |  |  | 2.523 | +12.6 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1.650 | 1.650 |  |  |  | 0.9670 | +70.6 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V | level kept in 3 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 2.828 | 2.828 |  |  |  | 2.522 | +12.1 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.860 | 2.860 |  |  |  | 2.595 | +10.2 | 6 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1.650 | 1.650 |  |  |  | 0.9654 | +70.9 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V | level kept in 3 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1.647 | 1.647 |  |  |  | 1.007 | +63.5 | 8 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V | level kept in 3 of 3 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1.952 | 1.951 |  | 0.001514 |  | 0.1400 | +1294.6 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.02e-17 A/um, SS 61.0 mV/dec, DIBL 79.1 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 3.086 | 1.951 |  | 1.135 |  | 0.8963 | +244.3 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 1.952 | 1.951 |  |  | 0.001514 | 0.1400 | +1294.6 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.02e-17 A/um, SS 61.0 mV/dec, DIBL 79.1 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 3.086 | 1.951 |  |  | 1.135 | 0.8963 | +244.3 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 3.257 | 3.256 |  |  | 0.001514 | 1.671 | +94.9 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 3.090 | 1.955 |  |  | 1.135 | 0.9159 | +237.4 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 5.528 | 5.526 |  |  | 0.001514 | 3.204 | +72.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 3.098 | 1.962 |  |  | 1.135 | 0.9621 | +222.0 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 3.257 | 3.256 |  | 0.001514 |  | 1.671 | +94.9 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 3.090 | 1.955 |  | 1.135 |  | 0.9155 | +237.5 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 5.528 | 5.526 |  | 0.001514 |  | 3.204 | +72.5 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 3.098 | 1.962 |  | 1.135 |  | 0.9616 | +222.1 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 5.528 | 5.526 |  | 0.001514 |  | 3.201 | +72.7 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 3.098 | 1.962 |  | 1.135 |  | 0.9587 | +223.1 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 1.137 | 1.137 |  |  |  | 0.8267 | +37.5 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 1.137 | 1.137 |  |  |  | 0.8213 | +38.4 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 1.075 | 1.075 |  |  |  | 0.03655 | +2840.1 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 1.083 | 1.083 |  |  |  | 0.06641 | +1531.0 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 2.272 | 2.272 |  |  |  | 1.570 | +44.7 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 2.272 | 2.272 |  |  |  | 1.566 | +45.1 | 7 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 1.082 | 1.082 |  |  |  | 0.08636 | +1153.2 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 1.099 | 1.099 |  |  |  | 0.1213 | +806.1 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.1349 | 0.1349 |  |  |  | 0.3298 | -59.1 | 2 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 9.090 | 9.090 |  |  |  | 6.161 | +47.5 | 7 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 2.331 | 2.331 |  |  |  | 1.930 | +20.8 | 6 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 11.35 | 11.35 |  |  |  | 7.671 | +48.0 | 7 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.2698 | 0.2698 |  |  |  | 1.568 | -82.8 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 18.18 | 18.18 |  |  |  | 12.33 | +47.5 | 7 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 4.661 | 4.661 |  |  |  | 3.908 | +19.3 | 6 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 22.71 | 22.71 |  |  |  | 15.32 | +48.2 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 1.135 | 1.135 |  |  |  | 0.7764 | +46.2 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 1.137 | 1.137 |  |  |  | 0.8276 | +37.4 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 1.136 | 1.136 |  |  |  | 0.8260 | +37.6 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 2.138 | 2.138 |  |  |  | 0.02558 | +8258.7 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 1.138 | 1.138 |  |  |  | 0.8636 | +31.8 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 2.203 | 2.203 |  |  |  | 0.7910 | +178.5 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 2.140 | 2.140 |  |  |  | 0.05382 | +3875.3 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 2.204 | 2.204 |  |  |  | 0.8393 | +162.6 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 1.072 | 1.072 |  |  |  | 0.07964 | +1246.6 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 2.206 | 2.206 |  |  |  | 0.9740 | +126.4 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 1.072 | 1.072 |  |  |  | 0.07417 | +1345.8 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 1.091 | 1.091 |  |  |  | 0.04528 | +2310.1 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 6.19e-17 A/um, SS 60.6 mV/dec, DIBL 43.8 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.001514 | 0 | 0.001514 |  |  | 0.03676 | -95.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.18e-15 A/um, SS 70.2 mV/dec, DIBL 50.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 2.013 | 0 | 2.013 |  |  | 0.5770 | +248.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 2.76e-17 A/um, SS 61.1 mV/dec, DIBL 83.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.006056 | 0 | 0.006056 |  |  | 0.2974 | -98.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.18e-15 A/um, SS 70.2 mV/dec, DIBL 50.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 6.812 | 0 | 6.812 |  |  | 4.600 | +48.1 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.01211 | 0 | 0.01211 |  |  | 0.6883 | -98.2 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.18e-15 A/um, SS 70.2 mV/dec, DIBL 50.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 13.62 | 0 | 13.62 |  |  | 9.194 | +48.2 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.02422 | 0 | 0.02422 |  |  | 1.617 | -98.5 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 2.18e-15 A/um, SS 70.2 mV/dec, DIBL 50.0 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 27.25 | 0 | 27.25 |  |  | 18.38 | +48.3 | 7 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.9669 | 0 | 0.9669 |  |  | 0.05548 | +1642.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.02e-17 A/um, SS 61.0 mV/dec, DIBL 79.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.9669 | 0 | 0.9669 |  |  | 0.05548 | +1642.8 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.02e-17 A/um, SS 61.0 mV/dec, DIBL 79.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 2.272 | 0 | 2.272 |  |  | 1.592 | +42.7 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 1.138 | 0 | 1.138 |  |  | 0.8955 | +27.1 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 4.543 | 0 | 4.543 |  |  | 3.126 | +45.3 | 7 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 1.141 | 0 | 1.141 |  |  | 1.087 | +5.0 | 5 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 9.086 | 0 | 9.086 |  |  | 6.280 | +44.7 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 2.283 | 0 | 2.283 |  |  | 2.297 | -0.6 | 5 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 18.17 | 0 | 18.17 |  |  | 12.62 | +44.0 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 4.566 | 0 | 4.566 |  |  | 4.794 | -4.8 | 5 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 2.23e-17 A/um, SS 61.2 mV/dec, DIBL 93.9 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 2.723 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 7.02e-16 A/um, SS 67.0 mV/dec, DIBL 7.2 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 2.723 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 8.16e-16 A/um, SS 66.8 mV/dec, DIBL 9.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 2.723 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 8.47e-16 A/um, SS 69.9 mV/dec, DIBL 9.3 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 2.723 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 6.44e-16 A/um, SS 68.2 mV/dec, DIBL 8.6 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 2.723 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 4.25e-16 A/um, SS 67.0 mV/dec, DIBL 6.7 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.0001274 | 0.0001274 |  |  |  | 0.006141 | -97.9 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.33e-14 A/um, SS 68.0 mV/dec, DIBL 51.5 mV/V | unresolved VPWR, zero-gmin VPWR 0.0001242 |
| lpflow_bleeder_1 | SHORT=1 | 121600000 | 121600000 |  |  |  | 133500000 | -8.9 | 5 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 3.33e-14 A/um, SS 68.0 mV/dec, DIBL 51.5 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 72.5%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 47.7% | yes |
| section | 28 of 28 | 0 | 65 | 94.9% | no, kit median 94.9% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 72.2% |  |
| named | lpflow_isobufsrc_4 | 4 | 37.0% |  |
| named | lpflow_inputiso1p_1 | 4 | 2473.4% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 43.8% |  |
| named | lpflow_inputisolatch_1 | 6 | 38.0% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 769.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 769.5% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 166.2% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 147.2% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 166.2% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 147.3% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 147.9% |  |
| section | lpflow_isobufsrc_1 | 4 | 784.7% |  |
| section | lpflow_isobufsrc_2 | 4 | 425.6% |  |
| section | lpflow_isobufsrc_8 | 4 | 47.8% |  |
| section | lpflow_isobufsrc_16 | 4 | 47.8% |  |
| section | lpflow_inputiso0n_1 | 4 | 41.9% |  |
| section | lpflow_inputiso0p_1 | 4 | 170.5% |  |
| section | lpflow_inputiso1n_1 | 4 | 1296.2% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 172.4% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 73.0% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 73.2% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 73.4% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 1642.8% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 34.9% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 25.2% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 22.7% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 24.4% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 53.4% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 7 |
| lpflow_isobufsrc_4 | 7 7 6 6 |
| lpflow_inputiso1p_1 | 6 6 9 9 |
| lpflow_isobufsrckapwr_16 | 7 1 5 7 |
| lpflow_inputisolatch_1 | 6 9 6 6 9 8 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 9 9 |
| lpflow_lsbuf_lh_isowell_4 | 9 9 |
| lpflow_isobufsrc_1 | 7 7 9 9 |
| lpflow_isobufsrc_2 | 7 7 9 9 |
| lpflow_isobufsrc_8 | 2 7 6 7 |
| lpflow_isobufsrc_16 | 1 7 6 7 |
| lpflow_inputiso0n_1 | 7 7 7 9 |
| lpflow_inputiso0p_1 | 7 9 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 7 |
| lpflow_clkinvkapwr_8 | 1 7 |
| lpflow_clkinvkapwr_16 | 1 7 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 7 6 |
| lpflow_clkbufkapwr_4 | 7 5 |
| lpflow_clkbufkapwr_8 | 7 5 |
| lpflow_clkbufkapwr_16 | 7 5 |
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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 1.203 | 1.203 | 1.705 |
| lpflow_isobufsrc_4 | 4, 4 positive | 2.011 | 2.011 | 2.864 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.2396 | 0.2396 | 0.8261 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 30.35 | 30.35 | 17.63 |
| lpflow_inputisolatch_1 | 6, 6 positive | 1.763 | 1.763 | 2.246 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.5182 | 0.5182 | 2.519 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.5182 | 0.5182 | 2.519 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 1.293 | 1.293 | 3.174 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 2.083 | 2.083 | 4.313 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 1.293 | 1.293 | 3.174 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 2.083 | 2.083 | 4.313 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 2.080 | 2.080 | 4.313 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.4377 | 0.4377 | 1.108 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.8358 | 0.8358 | 1.681 |
| lpflow_isobufsrc_8 | 4, 4 positive | 4.023 | 4.023 | 5.727 |
| lpflow_isobufsrc_16 | 4, 4 positive | 8.282 | 8.282 | 11.45 |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.6139 | 0.6139 | 1.387 |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.6369 | 0.6369 | 1.921 |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.2933 | 0.2933 | 1.360 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.3069 | 0.3069 | 1.007 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 2.449 | 2.449 | 3.409 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 4.941 | 4.941 | 6.818 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 9.998 | 9.998 | 13.64 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.05548 | 0.05548 | 0.9669 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 1.244 | 1.244 | 1.705 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 2.106 | 2.106 | 2.842 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 4.289 | 4.289 | 5.684 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 8.706 | 8.706 | 11.37 |
| lpflow_decapkapwr_3 | none | 2.723 |  | 0 |
| lpflow_decapkapwr_4 | none | 2.723 |  | 0 |
| lpflow_decapkapwr_6 | none | 2.723 |  | 0 |
| lpflow_decapkapwr_8 | none | 2.723 |  | 0 |
| lpflow_decapkapwr_12 | none | 2.723 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 66730000 | 66730000 | 60800000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.003028 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 3.406 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 18.17 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 18.17 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 4.566 | 79.7 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 18.17 | 93.8 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.001514 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 2.013 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.006056 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 6.812 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.01211 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 13.62 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.02422 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 27.25 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.9669 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.9669 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 2.272 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 1.138 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 4.543 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 1.141 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 9.086 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 2.283 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 18.17 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 4.566 | 100.0 | none |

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
| lpflow_clkinvkapwr_2 | 0.838 | A inverted | 2.213 | -1.375 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.034 | SLEEP inverted | 0.033 | 0.001 | 0.264 | no |  |
| lpflow_inputiso1p_1 | 0.829 | SLEEP inverted | 0.062 | 0.766 | 0.088 | yes | 72.7 |
| lpflow_isobufsrckapwr_16 | 0.081 | A from SLEEP, SLEEP from A | 0.222 | -0.141 | 0.267 | no |  |
| lpflow_inputisolatch_1 | 0.087 | D from Q, Q from D | 0.092 | -0.005 | 0.224 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.304 | A inverted | 0.503 | -0.199 | 0.199 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.304 | A inverted | 0.503 | -0.199 | 0.199 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.119 | A inverted | 0.142 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.135 | A inverted | 0.387 | -0.252 | 0.252 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.119 | A inverted | 0.142 | -0.023 | 0.023 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.136 | A inverted | 0.387 | -0.252 | 0.252 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.136 | A inverted | 0.388 | -0.252 | 0.252 | no |  |
| lpflow_isobufsrc_1 | 0.537 | SLEEP inverted | 0.535 | 0.002 | 0.024 | no |  |
| lpflow_isobufsrc_2 | 0.398 | SLEEP inverted | 0.395 | 0.003 | 0.242 | no |  |
| lpflow_isobufsrc_8 | 0.044 | A from SLEEP, SLEEP from A | 0.296 | -0.252 | 0.264 | no |  |
| lpflow_isobufsrc_16 | 0.047 | A inverted | 0.199 | -0.152 | 0.264 | no |  |
| lpflow_inputiso0n_1 | 0.014 | A from SLEEP_B, SLEEP_B from A | 0.014 | -0.000 | 0.274 | no |  |
| lpflow_inputiso0p_1 | 0.162 | A inverted | 0.026 | 0.137 | 0.284 | no |  |
| lpflow_inputiso1n_1 | 0.126 | SLEEP_B inverted | 0.137 | -0.011 | 0.310 | no |  |
| lpflow_clkinvkapwr_1 | 0.964 | A inverted | 2.160 | -1.196 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.931 | A inverted | 2.120 | -1.189 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.963 | A inverted | 2.088 | -1.126 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 0.998 | A inverted | 2.053 | -1.056 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.025 | A inverted | 0.275 | -0.250 | 0.300 | no |  |
| lpflow_clkbufkapwr_4 | 0.071 | A inverted | 0.529 | -0.459 | 0.390 | no |  |
| lpflow_clkbufkapwr_8 | 0.082 | A inverted | 0.518 | -0.437 | 0.390 | no |  |
| lpflow_clkbufkapwr_16 | 0.090 | A inverted | 0.510 | -0.420 | 0.390 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.821 | SHORT inverted | 11.158 | -10.337 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.062 against 0.829 as shipped; the kit median with it is 72.7%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.02178 | 0.02408 | VPB | 0.0203 | -6.8 |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 2.595 | 2.86 | VPB | 2.824 | +8.8 |

2 of 87 graded states match one rail. Graded against that rail where one matches, the kit median would be 72.5%, against 72.5% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 1.952 | 1.952 | 0.001514 | 0.001514 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 3.086 | 3.086 | 1.135 | 1.135 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 3.257 | 3.257 | 0.001514 | 0.001514 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 3.090 | 3.090 | 1.135 | 1.135 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 5.528 | 5.528 | 0.001514 | 0.001514 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 3.098 | 3.098 | 1.135 | 1.135 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | VPWR KAPWR | 2.723 | -100.0 | 0.907 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 2.723 | -100.0 | 0.681 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 2.723 | -100.0 | 0.454 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 2.723 | -100.0 | 0.34 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 2.723 | -100.0 | 0.227 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.0001274 | 0.006141 | -97.9 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 121600000 | 133500000 | -8.9 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 66730000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.003028 | 3.406 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 4.566 | 18.17 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 1.165 | 4.545 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.001514 | 2.013 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.006056 | 6.812 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.01211 | 13.62 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.02422 | 27.25 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.9669 | 0.9669 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 1.138 | 2.272 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 1.141 | 4.543 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 2.283 | 9.086 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 4.566 | 18.17 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.001514 | 1 | 0.03676 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.003028 | 2 | 0.09743 | 2.65 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.006056 | 4 | 0.2974 | 8.09 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.01211 | 8 | 0.6883 | 18.7 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.02422 | 16 | 1.617 | 44 |
| lpflow_clkinvkapwr | A=1 | 1 | 2.013 | 1 | 0.5770 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 3.406 | 1.69 | 2.308 | 4 |
| lpflow_clkinvkapwr | A=1 | 4 | 6.812 | 3.38 | 4.600 | 7.97 |
| lpflow_clkinvkapwr | A=1 | 8 | 13.62 | 6.77 | 9.194 | 15.9 |
| lpflow_clkinvkapwr | A=1 | 16 | 27.25 | 13.5 | 18.38 | 31.9 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 1.137 | 1 | 0.8267 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 2.272 | 2 | 1.570 | 1.9 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 4.545 | 4 | 3.076 | 3.72 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.1349 | 0.119 | 0.3298 | 0.399 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.2698 | 0.237 | 1.568 | 1.9 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 1.137 | 1 | 0.8213 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 2.272 | 2 | 1.566 | 1.91 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 4.545 | 4 | 3.072 | 3.74 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 9.090 | 8 | 6.161 | 7.5 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 18.18 | 16 | 12.33 | 15 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 1.075 | 1 | 0.03655 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 1.082 | 1.01 | 0.08636 | 2.36 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 1.165 | 1.08 | 0.9448 | 25.8 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 2.331 | 2.17 | 1.930 | 52.8 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4.661 | 4.34 | 3.908 | 107 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 1.083 | 1 | 0.06641 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 1.099 | 1.01 | 0.1213 | 1.83 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 1.199 | 1.11 | 0.9499 | 14.3 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 11.35 | 10.5 | 7.671 | 116 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 22.71 | 21 | 15.32 | 231 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 1.952 | 1 | 0.1400 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 3.257 | 1.67 | 1.671 | 11.9 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 5.528 | 2.83 | 3.204 | 22.9 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 3.086 | 1 | 0.8963 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 3.090 | 1 | 0.9155 | 1.02 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 3.098 | 1 | 0.9616 | 1.07 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 1.952 | 1 | 0.1400 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 3.257 | 1.67 | 1.671 | 11.9 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 5.528 | 2.83 | 3.204 | 22.9 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 3.086 | 1 | 0.8963 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 3.090 | 1 | 0.9159 | 1.02 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 3.098 | 1 | 0.9621 | 1.07 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.9669 | 1 | 0.05548 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 2.272 | 2.35 | 1.592 | 28.7 |
| lpflow_clkbufkapwr | A=0 | 4 | 4.543 | 4.7 | 3.126 | 56.4 |
| lpflow_clkbufkapwr | A=0 | 8 | 9.086 | 9.4 | 6.280 | 113 |
| lpflow_clkbufkapwr | A=0 | 16 | 18.17 | 18.8 | 12.62 | 227 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.9669 | 1 | 0.05548 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 1.138 | 1.18 | 0.8955 | 16.1 |
| lpflow_clkbufkapwr | A=1 | 4 | 1.141 | 1.18 | 1.087 | 19.6 |
| lpflow_clkbufkapwr | A=1 | 8 | 2.283 | 2.36 | 2.297 | 41.4 |
| lpflow_clkbufkapwr | A=1 | 16 | 4.566 | 4.72 | 4.794 | 86.4 |
| lpflow_decapkapwr | always | 3 | 0 |  | 2.723 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 2.723 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 2.723 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 2.723 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 2.723 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.1349 pW) under _4 (4.545 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.3298 pW) under _4 (3.076 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _16: 4.34 times the weakest drive here against 107 shipped (1.39 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 16 | 44 | 0.44 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4.34 | 107 | 1.39 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.83 | 22.9 | 0.91 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.83 | 22.9 | 0.91 |
| lpflow_clkbufkapwr | A=1 | 16 | 4.72 | 86.4 | 1.26 |
