# Leakage findings at ff_n40C_1v56

Run: `python -m utdrip.compare --corner ff_n40C_1v56, 2026-12-21 13:25 UTC`

We grade the state leakage measured in ngspice (build/states/ff_n40C_1v56.csv) against the shipped Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib. The error is e = (utdrip − shipped) / shipped, and the digit is the wafer-map code of CMOS Testing for the Student Run Factory (Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded when it passed the screen and exactly one shipped `when` holds for it. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less than 1 mV between the two runs.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | shipped | error (%) | digit | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 0.002574 | 0 | 0.002574 |  |  | 0.08162 | -96.8 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.96e-15 A/um, SS 70.0 mV/dec, DIBL 51.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 1.551 | 0 | 1.551 |  |  | 1.086 | +42.8 | 7 | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 2.071 | 2.071 |  |  |  | 1.448 | +43.1 | 7 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2.071 | 2.071 |  |  |  | 1.445 | +43.4 | 7 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.5426 | 0.5426 |  |  |  | 0.5046 | +7.5 | 5 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 0.5417 | 0.5417 |  |  |  | 0.4563 | +18.7 | 6 | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 0.5196 | 0.5196 |  |  |  | 0.4699 | +10.6 | 6 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 0.01141 | 0.01141 |  |  |  | 0.01872 | -39.1 | 3 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 0.4892 | 0.4892 |  |  |  | 0.01788 | +2636.4 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 0.4892 | 0.4892 |  |  |  | 0.01374 | +3460.9 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 10.35 | 2.071 | 8.278 |  |  | 7.498 | +38.0 | 7 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 10.35 | 2.071 | 8.278 |  |  | 7.496 | +38.1 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 2.631 | 0.5426 | 2.089 |  |  | 3.381 | -22.2 | 4 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 8.820 | 0.5417 | 8.278 |  |  | 6.507 | +35.5 | 7 | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1.299 | 1.299 |  |  |  | 1.223 | +6.2 | 5 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 0.7540 | 0.7540 |  |  |  | 0.4854 | +55.3 | 8 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1.289 | 1.289 |  |  |  | 1.222 | +5.5 | 5 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1.316 | 1.316 |  |  |  | 1.282 | +2.6 | 5 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 0.7539 | 0.7539 |  |  |  | 0.4841 | +55.7 | 8 | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 0.7526 | 0.7526 |  |  |  | 0.5010 | +50.2 | 8 | X14 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V | level kept in 3 of 3 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 0.8972 | 0.8959 |  | 0.001287 |  | 0.1160 | +673.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.56e-17 A/um, SS 61.0 mV/dec, DIBL 80.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1.413 | 0.8959 |  | 0.5171 |  | 0.4651 | +203.8 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=0 | 0.8972 | 0.8959 |  |  | 0.001287 | 0.1160 | +673.5 | 9 | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.56e-17 A/um, SS 61.0 mV/dec, DIBL 80.5 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A=1 | 1.413 | 0.8959 |  |  | 0.5171 | 0.4651 | +203.8 | 9 | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=0 | 1.491 | 1.490 |  |  | 0.001287 | 0.8343 | +78.8 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 1.416 | 0.8991 |  |  | 0.5171 | 0.4783 | +196.1 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=0 | 2.525 | 2.524 |  |  | 0.001287 | 1.554 | +62.5 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 1.423 | 0.9055 |  |  | 0.5171 | 0.5189 | +174.2 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=0 | 1.491 | 1.490 |  | 0.001287 |  | 0.8343 | +78.8 | 9 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 1.416 | 0.8991 |  | 0.5171 |  | 0.4782 | +196.2 | 9 | X13 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=0 | 2.525 | 2.524 |  | 0.001287 |  | 1.554 | +62.5 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 1.423 | 0.9055 |  | 0.5171 |  | 0.5189 | +174.2 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=0 | 2.525 | 2.524 |  | 0.001287 |  | 1.552 | +62.7 | 8 | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 1.423 | 0.9055 |  | 0.5171 |  | 0.5164 | +175.5 | 9 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=0 | 0.5183 | 0.5183 |  |  |  | 0.4096 | +26.5 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_1 | A=0 SLEEP=1 | 0.5183 | 0.5183 |  |  |  | 0.4058 | +27.7 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=0 | 0.4924 | 0.4924 |  |  |  | 0.03051 | +1514.0 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrc_1 | A=1 SLEEP=1 | 0.4922 | 0.4922 |  |  |  | 0.03649 | +1248.7 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=0 | 1.035 | 1.035 |  |  |  | 0.7505 | +38.0 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_2 | A=0 SLEEP=1 | 1.035 | 1.035 |  |  |  | 0.7472 | +38.6 | 7 | X9 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=0 | 0.4988 | 0.4988 |  |  |  | 0.07248 | +588.2 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrc_2 | A=1 SLEEP=1 | 0.4984 | 0.4984 |  |  |  | 0.06843 | +628.2 | 9 | X7 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=0 | 0.05574 | 0.05574 |  |  |  | 0.6150 | -90.9 | 1 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_8 | A=0 SLEEP=1 | 4.143 | 4.143 |  |  |  | 2.902 | +42.7 | 7 | X23 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=0 | 1.085 | 1.085 |  |  |  | 1.048 | +3.5 | 5 | X15 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_8 | A=1 SLEEP=1 | 5.171 | 5.171 |  |  |  | 3.603 | +43.5 | 7 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=0 | 0.1115 | 0.1115 |  |  |  | 1.195 | -90.7 | 1 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_16 | A=0 SLEEP=1 | 8.285 | 8.285 |  |  |  | 5.814 | +42.5 | 7 | X37 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=0 | 2.170 | 2.170 |  |  |  | 2.137 | +1.6 | 5 | X19 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_isobufsrc_16 | A=1 SLEEP=1 | 10.34 | 10.34 |  |  |  | 7.191 | +43.8 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=0 | 0.5171 | 0.5171 |  |  |  | 0.3683 | +40.4 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0n_1 | A=0 SLEEP_B=1 | 0.5183 | 0.5183 |  |  |  | 0.4106 | +26.2 | 6 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=0 | 0.5180 | 0.5180 |  |  |  | 0.4095 | +26.5 | 6 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0n_1 | A=1 SLEEP_B=1 | 0.9752 | 0.9752 |  |  |  | 0.02153 | +4429.9 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=0 | 0.5193 | 0.5193 |  |  |  | 0.4401 | +18.0 | 6 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0p_1 | A=0 SLEEP=1 | 1.003 | 1.003 |  |  |  | 0.3795 | +164.3 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=0 | 0.9765 | 0.9765 |  |  |  | 0.04523 | +2059.0 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso0p_1 | A=1 SLEEP=1 | 1.004 | 1.004 |  |  |  | 0.4195 | +139.4 | 9 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=0 | 0.4905 | 0.4905 |  |  |  | 0.06640 | +638.7 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso1n_1 | A=0 SLEEP_B=1 | 1.006 | 1.006 |  |  |  | 0.5309 | +89.4 | 9 | X5 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=0 | 0.4905 | 0.4905 |  |  |  | 0.06214 | +689.3 | 9 | X4 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_inputiso1n_1 | A=1 SLEEP_B=1 | 0.4974 | 0.4974 |  |  |  | 0.03752 | +1225.8 | 9 | X6 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 5.65e-17 A/um, SS 60.6 mV/dec, DIBL 44.5 mV/V |  |
| lpflow_clkinvkapwr_1 | A=0 | 0.001287 | 0 | 0.001287 |  |  | 0.03029 | -95.8 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.96e-15 A/um, SS 70.0 mV/dec, DIBL 51.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_1 | A=1 | 0.9168 | 0 | 0.9168 |  |  | 0.2771 | +230.8 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.84/0.15; Ioff 2.31e-17 A/um, SS 61.1 mV/dec, DIBL 84.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=0 | 0.005147 | 0 | 0.005147 |  |  | 0.2478 | -97.9 | 1 | X1 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.96e-15 A/um, SS 70.0 mV/dec, DIBL 51.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_4 | A=1 | 3.102 | 0 | 3.102 |  |  | 2.160 | +43.6 | 7 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=0 | 0.01029 | 0 | 0.01029 |  |  | 0.5733 | -98.2 | 1 | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.96e-15 A/um, SS 70.0 mV/dec, DIBL 51.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_8 | A=1 | 6.205 | 0 | 6.205 |  |  | 4.316 | +43.8 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=0 | 0.02059 | 0 | 0.02059 |  |  | 1.347 | -98.5 | 1 | X34 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 1.96e-15 A/um, SS 70.0 mV/dec, DIBL 51.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_16 | A=1 | 12.41 | 0 | 12.41 |  |  | 8.624 | +43.9 | 7 | X12 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=0 | 0.4406 | 0 | 0.4406 |  |  | 0.04567 | +864.7 | 9 | X0 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.56e-17 A/um, SS 61.0 mV/dec, DIBL 80.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_1 | A=1 | 0.4406 | 0 | 0.4406 |  |  | 0.04567 | +864.7 | 9 | X2 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 2.56e-17 A/um, SS 61.0 mV/dec, DIBL 80.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=0 | 1.035 | 0 | 1.035 |  |  | 0.7688 | +34.7 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_2 | A=1 | 0.5196 | 0 | 0.5196 |  |  | 0.4676 | +11.1 | 6 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=0 | 2.070 | 0 | 2.070 |  |  | 1.490 | +38.9 | 7 | X3 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_4 | A=1 | 0.5222 | 0 | 0.5222 |  |  | 0.6259 | -16.6 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=0 | 4.139 | 0 | 4.139 |  |  | 3.003 | +37.9 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_8 | A=1 | 1.044 | 0 | 1.044 |  |  | 1.356 | -23.0 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=0 | 8.278 | 0 | 8.278 |  |  | 6.053 | +36.8 | 7 | X1 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkbufkapwr_16 | A=1 | 2.089 | 0 | 2.089 |  |  | 2.879 | -27.5 | 4 | X0 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.82e-17 A/um, SS 61.2 mV/dec, DIBL 95.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_decapkapwr_3 | always | 0 | 0 | 0 |  |  | 2.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/0.59; Ioff 6.94e-16 A/um, SS 67.0 mV/dec, DIBL 7.4 mV/V | shipped as cell_leakage_power only, no device off; the device named has the largest Vds, unresolved VPWR KAPWR, no zero-gmin figure: the run at ten times gmin did not converge |
| lpflow_decapkapwr_4 | always | 0 | 0 | 0 |  |  | 2.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.05; Ioff 8.03e-16 A/um, SS 66.8 mV/dec, DIBL 9.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_6 | always | 0 | 0 | 0 |  |  | 2.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/1.97; Ioff 8.32e-16 A/um, SS 69.9 mV/dec, DIBL 9.5 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_8 | always | 0 | 0 | 0 |  |  | 2.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/2.89; Ioff 6.33e-16 A/um, SS 68.2 mV/dec, DIBL 8.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_decapkapwr_12 | always | 0 | 0 | 0 |  |  | 2.434 | -100.0 | 1 | X1 sky130_fd_pr__nfet_01v8 0.55/4.73; Ioff 4.2e-16 A/um, SS 67.0 mV/dec, DIBL 6.8 mV/V | shipped as cell_leakage_power only, no DC path in the models: VPWR KAPWR written as 0, no device off; the device named has the largest Vds |
| lpflow_bleeder_1 | SHORT=0 | 0.0001197 | 0.0001197 |  |  |  | 0.005511 | -97.8 | 1 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 2.95e-14 A/um, SS 67.7 mV/dec, DIBL 53.0 mV/V | unresolved VPWR, zero-gmin VPWR 0.0001169 |
| lpflow_bleeder_1 | SHORT=1 | 98430000 | 98430000 |  |  |  | 110200000 | -10.7 | 4 | X1 sky130_fd_pr__special_nfet_01v8 0.36/0.15; Ioff 2.95e-14 A/um, SS 67.7 mV/dec, DIBL 53.0 mV/V | no device off: a designed current through N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105, not leakage; the device named has the largest Vds |

Median of abs(e) over the 87 graded states of every library together: 62.5%. The release is decided per library, on the medians below.

## Kit median per library

Each written library is graded and released on its own kit median, the median of abs(e) over every graded cell-state of the cells it keeps here, held to 50%. A cell that the corner leaves out by name (a state that fails its screen, or a reference the proof can't solve) is graded but stays out of its library's median and file. A library with no cell built is not written. The cell medians are beside it, for reading only: a cell never moves between libraries, and none is left out to keep a median under the limit.

| library | cells built | left out here | graded states | kit median | released here |
| --- | ---: | ---: | ---: | --- | --- |
| named | 6 of 6 | 0 | 22 | 40.9% | yes |
| section | 28 of 28 | 0 | 65 | 90.7% | no, kit median 90.7% over the 50% limit |

| library | cell | graded states | cell median | note |
| --- | --- | ---: | ---: | --- |
| named | lpflow_clkinvkapwr_2 | 2 | 69.8% |  |
| named | lpflow_isobufsrc_4 | 4 | 30.9% |  |
| named | lpflow_inputiso1p_1 | 4 | 1337.7% |  |
| named | lpflow_isobufsrckapwr_16 | 4 | 36.8% |  |
| named | lpflow_inputisolatch_1 | 6 | 28.2% |  |
| named | lpflow_lsbuf_lh_isowell_tap_1 | 2 | 438.6% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 438.6% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 137.4% |  |
| section | lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 118.3% |  |
| section | lpflow_lsbuf_lh_isowell_tap_2 | 2 | 137.5% |  |
| section | lpflow_lsbuf_lh_isowell_tap_4 | 2 | 118.3% |  |
| section | lpflow_lsbuf_lh_isowell_4 | 2 | 119.1% |  |
| section | lpflow_isobufsrc_1 | 4 | 638.2% |  |
| section | lpflow_isobufsrc_2 | 4 | 313.4% |  |
| section | lpflow_isobufsrc_8 | 4 | 43.1% |  |
| section | lpflow_isobufsrc_16 | 4 | 43.2% |  |
| section | lpflow_inputiso0n_1 | 4 | 33.4% |  |
| section | lpflow_inputiso0p_1 | 4 | 151.9% |  |
| section | lpflow_inputiso1n_1 | 4 | 664.0% |  |
| section | lpflow_clkinvkapwr_1 | 2 | 163.3% |  |
| section | lpflow_clkinvkapwr_4 | 2 | 70.8% |  |
| section | lpflow_clkinvkapwr_8 | 2 | 71.0% |  |
| section | lpflow_clkinvkapwr_16 | 2 | 71.2% |  |
| section | lpflow_clkbufkapwr_1 | 2 | 864.7% |  |
| section | lpflow_clkbufkapwr_2 | 2 | 22.9% |  |
| section | lpflow_clkbufkapwr_4 | 2 | 27.7% |  |
| section | lpflow_clkbufkapwr_8 | 2 | 30.4% |  |
| section | lpflow_clkbufkapwr_16 | 2 | 32.1% |  |
| section | lpflow_decapkapwr_3 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_4 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_6 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_8 | 1 | 100.0% |  |
| section | lpflow_decapkapwr_12 | 1 | 100.0% |  |
| section | lpflow_bleeder_1 | 2 | 54.3% |  |

## Digit map

One row per cell, states in table order; 0 marks a state that was not graded.

| cell | digits |
| --- | --- |
| lpflow_clkinvkapwr_2 | 1 7 |
| lpflow_isobufsrc_4 | 7 7 5 6 |
| lpflow_inputiso1p_1 | 6 3 9 9 |
| lpflow_isobufsrckapwr_16 | 7 7 4 7 |
| lpflow_inputisolatch_1 | 5 8 5 5 8 8 |
| lpflow_lsbuf_lh_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 8 9 |
| lpflow_lsbuf_lh_isowell_tap_2 | 9 9 |
| lpflow_lsbuf_lh_isowell_tap_4 | 8 9 |
| lpflow_lsbuf_lh_isowell_4 | 8 9 |
| lpflow_isobufsrc_1 | 6 6 9 9 |
| lpflow_isobufsrc_2 | 7 7 9 9 |
| lpflow_isobufsrc_8 | 1 7 5 7 |
| lpflow_isobufsrc_16 | 1 7 5 7 |
| lpflow_inputiso0n_1 | 7 6 6 9 |
| lpflow_inputiso0p_1 | 6 9 9 9 |
| lpflow_inputiso1n_1 | 9 9 9 9 |
| lpflow_clkinvkapwr_1 | 1 9 |
| lpflow_clkinvkapwr_4 | 1 7 |
| lpflow_clkinvkapwr_8 | 1 7 |
| lpflow_clkinvkapwr_16 | 1 7 |
| lpflow_clkbufkapwr_1 | 9 9 |
| lpflow_clkbufkapwr_2 | 7 6 |
| lpflow_clkbufkapwr_4 | 7 4 |
| lpflow_clkbufkapwr_8 | 7 4 |
| lpflow_clkbufkapwr_16 | 7 4 |
| lpflow_decapkapwr_3 | 1 |
| lpflow_decapkapwr_4 | 1 |
| lpflow_decapkapwr_6 | 1 |
| lpflow_decapkapwr_8 | 1 |
| lpflow_decapkapwr_12 | 1 |
| lpflow_bleeder_1 | 1 4 |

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
| lpflow_clkinvkapwr_2 | 2, 2 positive | 0.5838 | 0.5839 | 0.7769 |
| lpflow_isobufsrc_4 | 4, 4 positive | 0.9634 | 0.9634 | 1.307 |
| lpflow_inputiso1p_1 | 4, 4 positive | 0.1301 | 0.1301 | 0.3774 |
| lpflow_isobufsrckapwr_16 | 4, 4 positive | 6.221 | 6.221 | 8.037 |
| lpflow_inputisolatch_1 | 6, 6 positive | 0.8664 | 0.8664 | 1.028 |
| lpflow_lsbuf_lh_isowell_tap_1 | 2, 2 positive | 0.2905 | 0.2906 | 1.155 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 2, 2 positive | 0.2905 | 0.2906 | 1.155 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 2, 2 positive | 0.6563 | 0.6563 | 1.454 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 2, 2 positive | 1.037 | 1.037 | 1.974 |
| lpflow_lsbuf_lh_isowell_tap_2 | 2, 2 positive | 0.6563 | 0.6562 | 1.454 |
| lpflow_lsbuf_lh_isowell_tap_4 | 2, 2 positive | 1.037 | 1.037 | 1.974 |
| lpflow_lsbuf_lh_isowell_4 | 2, 2 positive | 1.034 | 1.034 | 1.974 |
| lpflow_isobufsrc_1 | 4, 4 positive | 0.2206 | 0.2206 | 0.5053 |
| lpflow_isobufsrc_2 | 4, 4 positive | 0.4097 | 0.4097 | 0.7670 |
| lpflow_isobufsrc_8 | 4, 4 positive | 2.042 | 2.042 | 2.614 |
| lpflow_isobufsrc_16 | 4, 4 positive | 4.084 | 4.084 | 5.227 |
| lpflow_inputiso0n_1 | 4, 4 positive | 0.3025 | 0.3025 | 0.6322 |
| lpflow_inputiso0p_1 | 4, 4 positive | 0.3211 | 0.3211 | 0.8758 |
| lpflow_inputiso1n_1 | 4, 4 positive | 0.1742 | 0.1742 | 0.6210 |
| lpflow_clkinvkapwr_1 | 2, 2 positive | 0.1537 | 0.1537 | 0.4590 |
| lpflow_clkinvkapwr_4 | 2, 2 positive | 1.204 | 1.204 | 1.554 |
| lpflow_clkinvkapwr_8 | 2, 2 positive | 2.445 | 2.445 | 3.107 |
| lpflow_clkinvkapwr_16 | 2, 2 positive | 4.985 | 4.985 | 6.215 |
| lpflow_clkbufkapwr_1 | 2, 2 positive | 0.04567 | 0.04567 | 0.4406 |
| lpflow_clkbufkapwr_2 | 2, 2 positive | 0.6182 | 0.6182 | 0.7775 |
| lpflow_clkbufkapwr_4 | 2, 2 positive | 1.058 | 1.058 | 1.296 |
| lpflow_clkbufkapwr_8 | 2, 2 positive | 2.179 | 2.179 | 2.592 |
| lpflow_clkbufkapwr_16 | 2, 2 positive | 4.466 | 4.466 | 5.183 |
| lpflow_decapkapwr_3 | none | 2.434 |  | 0 |
| lpflow_decapkapwr_4 | none | 2.434 |  | 0 |
| lpflow_decapkapwr_6 | none | 2.434 |  | 0 |
| lpflow_decapkapwr_8 | none | 2.434 |  | 0 |
| lpflow_decapkapwr_12 | none | 2.434 |  | 0 |
| lpflow_bleeder_1 | 2, 2 positive | 55110000 | 55110000 | 49220000 |

## Supply booking

A state is listed when a supply other than the primary one draws a share that no matching shipped leakage group books to that pin, or when a matching shipped group books to a pin that draws nothing in our booking.

| cell | state | pin | share (pW) | share of state (%) | shipped group books to |
| --- | --- | --- | ---: | ---: | --- |
| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.002574 | 100.0 | none |
| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1.551 | 100.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | KAPWR | 8.278 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | KAPWR | 8.278 | 80.0 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | KAPWR | 2.089 | 79.4 | none |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | KAPWR | 8.278 | 93.9 | none |
| lpflow_clkinvkapwr_1 | A=0 | KAPWR | 0.001287 | 100.0 | none |
| lpflow_clkinvkapwr_1 | A=1 | KAPWR | 0.9168 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=0 | KAPWR | 0.005147 | 100.0 | none |
| lpflow_clkinvkapwr_4 | A=1 | KAPWR | 3.102 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=0 | KAPWR | 0.01029 | 100.0 | none |
| lpflow_clkinvkapwr_8 | A=1 | KAPWR | 6.205 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=0 | KAPWR | 0.02059 | 100.0 | none |
| lpflow_clkinvkapwr_16 | A=1 | KAPWR | 12.41 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=0 | KAPWR | 0.4406 | 100.0 | none |
| lpflow_clkbufkapwr_1 | A=1 | KAPWR | 0.4406 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=0 | KAPWR | 1.035 | 100.0 | none |
| lpflow_clkbufkapwr_2 | A=1 | KAPWR | 0.5196 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=0 | KAPWR | 2.070 | 100.0 | none |
| lpflow_clkbufkapwr_4 | A=1 | KAPWR | 0.5222 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=0 | KAPWR | 4.139 | 100.0 | none |
| lpflow_clkbufkapwr_8 | A=1 | KAPWR | 1.044 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=0 | KAPWR | 8.278 | 100.0 | none |
| lpflow_clkbufkapwr_16 | A=1 | KAPWR | 2.089 | 100.0 | none |

## Plain netlist study

The plain netlist study runs at tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95 only, so it was not run at this corner.

## Why the shipped values differ

Three explanations are tested from our own runs. None changes what is graded or released: the kit median above stands as measured.

### Temperature

No temperature sweep runs at ff and 1.56 V, so no crossing temperature is read at this corner. The study sweeps ff at 1.95 V, ss at 1.6 V, tt at 1.8 V (reports/temperature.md).

### State labels

Each cell's shipped groups relabelled by inverting one input, or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's states after the cell's common ratio is divided out. A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 draws of correctly labelled data (the measured figures as shipped ones, at the cell's common ratio, with seeded log-normal noise of 0.319 decade, the spread at ss_n40C_1v60). Scores and gains are in decades.

| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |
| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 0.828 | A inverted | 1.952 | -1.124 | 0.000 | no |  |
| lpflow_isobufsrc_4 | 0.041 | SLEEP inverted | 0.041 | 0.000 | 0.264 | no |  |
| lpflow_inputiso1p_1 | 0.754 | SLEEP inverted | 0.057 | 0.697 | 0.096 | yes | 62.7 |
| lpflow_isobufsrckapwr_16 | 0.004 | SLEEP inverted | 0.138 | -0.134 | 0.265 | no |  |
| lpflow_inputisolatch_1 | 0.084 | D from Q, Q from D | 0.085 | -0.001 | 0.227 | no |  |
| lpflow_lsbuf_lh_isowell_tap_1 | 0.203 | A inverted | 0.400 | -0.197 | 0.197 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.203 | A inverted | 0.400 | -0.197 | 0.197 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.110 | A inverted | 0.132 | -0.022 | 0.022 | no |  |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.114 | A inverted | 0.363 | -0.249 | 0.249 | no |  |
| lpflow_lsbuf_lh_isowell_tap_2 | 0.110 | A inverted | 0.132 | -0.022 | 0.022 | no |  |
| lpflow_lsbuf_lh_isowell_tap_4 | 0.114 | A inverted | 0.363 | -0.249 | 0.249 | no |  |
| lpflow_lsbuf_lh_isowell_4 | 0.114 | A inverted | 0.364 | -0.249 | 0.249 | no |  |
| lpflow_isobufsrc_1 | 0.514 | SLEEP inverted | 0.514 | -0.000 | 0.022 | no |  |
| lpflow_isobufsrc_2 | 0.349 | SLEEP inverted | 0.349 | 0.000 | 0.238 | no |  |
| lpflow_isobufsrc_8 | 0.071 | A inverted | 0.095 | -0.024 | 0.264 | no |  |
| lpflow_isobufsrc_16 | 0.075 | A inverted | 0.099 | -0.023 | 0.264 | no |  |
| lpflow_inputiso0n_1 | 0.023 | A from SLEEP_B, SLEEP_B from A | 0.023 | -0.000 | 0.274 | no |  |
| lpflow_inputiso0p_1 | 0.175 | A inverted | 0.038 | 0.137 | 0.283 | no |  |
| lpflow_inputiso1n_1 | 0.127 | SLEEP_B inverted | 0.138 | -0.011 | 0.309 | no |  |
| lpflow_clkinvkapwr_1 | 0.946 | A inverted | 1.907 | -0.961 | 0.000 | no |  |
| lpflow_clkinvkapwr_4 | 0.920 | A inverted | 1.860 | -0.940 | 0.000 | no |  |
| lpflow_clkinvkapwr_8 | 0.952 | A inverted | 1.828 | -0.877 | 0.000 | no |  |
| lpflow_clkinvkapwr_16 | 0.987 | A inverted | 1.793 | -0.806 | 0.000 | no |  |
| lpflow_clkbufkapwr_1 | 0.000 | A inverted | 0.000 | 0.000 | 0.000 | no |  |
| lpflow_clkbufkapwr_2 | 0.042 | A inverted | 0.258 | -0.216 | 0.299 | no |  |
| lpflow_clkbufkapwr_4 | 0.111 | A inverted | 0.487 | -0.377 | 0.392 | no |  |
| lpflow_clkbufkapwr_8 | 0.126 | A inverted | 0.472 | -0.345 | 0.392 | no |  |
| lpflow_clkbufkapwr_16 | 0.138 | A inverted | 0.460 | -0.323 | 0.392 | no |  |
| lpflow_decapkapwr_3 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_4 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_6 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_8 | | | | | | fewer than two graded states | |
| lpflow_decapkapwr_12 | | | | | | fewer than two graded states | |
| lpflow_bleeder_1 | 0.807 | SHORT inverted | 11.108 | -10.301 | 0.000 | no |  |

- lpflow_inputiso1p_1: SLEEP inverted scores 0.057 against 0.754 as shipped; the kit median with it is 62.7%.

### Booking

Whether a shipped cell-state equals one rail's share (VPWR, KAPWR, LOWLVPWR, VPWRIN or VPB at VDD) within ±10% where the total does not.

| cell | state | shipped | utdrip total | rail | its share | error against it (%) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | A=1 | 0.4783 | 1.416 | VPWRIN | 0.5171 | +8.1 |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | A=1 | 0.5189 | 1.423 | VPWRIN | 0.5171 | -0.4 |
| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 0.4782 | 1.416 | LOWLVPWR | 0.5171 | +8.1 |
| lpflow_lsbuf_lh_isowell_tap_4 | A=1 | 0.5189 | 1.423 | LOWLVPWR | 0.5171 | -0.4 |
| lpflow_lsbuf_lh_isowell_4 | A=1 | 0.5164 | 1.423 | LOWLVPWR | 0.5171 | +0.1 |

5 of 87 graded states match one rail. Graded against that rail where one matches, the kit median would be 43.8%, against 62.5% as measured.

## Same netlist, same figures?

The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input supply's share against LOWLVPWR's. Figures are equal when they differ by no more than the solver's reltol (0.0001). Powers in pW.

| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |
| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=0 | 0.8972 | 0.8972 | 0.001287 | 0.001287 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | lpflow_lsbuf_lh_isowell_tap_1 | 16 | same devices and wiring | A=1 | 1.413 | 1.413 | 0.5171 | 0.5171 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=0 | 1.491 | 1.491 | 0.001287 | 0.001287 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_lsbuf_lh_isowell_tap_2 | 18 | same devices and wiring | A=1 | 1.416 | 1.416 | 0.5171 | 0.5171 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=0 | 2.525 | 2.525 | 0.001287 | 0.001287 | 0 | yes |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | lpflow_lsbuf_lh_isowell_tap_4 | 22 | same devices and wiring | A=1 | 1.423 | 1.423 | 0.5171 | 0.5171 | 0 | yes |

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
| lpflow_decapkapwr_3 | 3 | X0 pfet_01v8_hvt 0.87/0.59; X1 nfet_01v8 0.55/0.59 | 0.838 | 0 | none | 2.434 | -100.0 | 0.811 |
| lpflow_decapkapwr_4 | 4 | X0 pfet_01v8_hvt 0.87/1.05; X1 nfet_01v8 0.55/1.05 | 1.49 | 0 | VPWR KAPWR | 2.434 | -100.0 | 0.608 |
| lpflow_decapkapwr_6 | 6 | X0 pfet_01v8_hvt 0.87/1.97; X1 nfet_01v8 0.55/1.97 | 2.8 | 0 | VPWR KAPWR | 2.434 | -100.0 | 0.406 |
| lpflow_decapkapwr_8 | 8 | X0 pfet_01v8_hvt 0.87/2.89; X1 nfet_01v8 0.55/2.89 | 4.1 | 0 | VPWR KAPWR | 2.434 | -100.0 | 0.304 |
| lpflow_decapkapwr_12 | 12 | X0 pfet_01v8_hvt 0.87/4.73; X1 nfet_01v8 0.55/4.73 | 6.72 | 0 | VPWR KAPWR | 2.434 | -100.0 | 0.203 |

A state in which no device is off carries a designed current, not leakage: the findings name its conducting stack and, as its device, the one with the largest Vds. Powers in pW.

| cell | state | utdrip | shipped | error (%) | kind | conducting stack |
| --- | --- | ---: | ---: | ---: | --- | --- |
| lpflow_bleeder_1 | SHORT=0 | 0.0001197 | 0.005511 | -97.8 | leakage |  |
| lpflow_bleeder_1 | SHORT=1 | 98430000 | 110200000 | -10.7 | designed current | N:VGND>VPWR>a_147_105>a_219_105>a_291_105>a_363_105 |

- lpflow_bleeder_1: the kit's cell_leakage_power, 55110000 pW, is the mean of the states.

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.002574 | 1.551 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 2.089 | 8.278 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 0.5417 | 2.071 |
| lpflow_clkinvkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.84/0.15 | 2 | 0.001287 | 0.9168 |
| lpflow_clkinvkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_4 | KAPWR | backup_power | 6 × pfet_01v8_hvt 1/0.15 | 6 | 0.005147 | 3.102 |
| lpflow_clkinvkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_8 | KAPWR | backup_power | 12 × pfet_01v8_hvt 1/0.15 | 12 | 0.01029 | 6.205 |
| lpflow_clkinvkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkinvkapwr_16 | KAPWR | backup_power | 24 × pfet_01v8_hvt 1/0.15 | 24 | 0.02059 | 12.41 |
| lpflow_clkinvkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_1 | KAPWR | backup_power | 2 × pfet_01v8_hvt 0.79/0.15 | 2 | 0.4406 | 0.4406 |
| lpflow_clkbufkapwr_1 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 0.5196 | 1.035 |
| lpflow_clkbufkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_4 | KAPWR | backup_power | 5 × pfet_01v8_hvt 1/0.15 | 5 | 0.5222 | 2.070 |
| lpflow_clkbufkapwr_4 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_8 | KAPWR | backup_power | 10 × pfet_01v8_hvt 1/0.15 | 10 | 1.044 | 4.139 |
| lpflow_clkbufkapwr_8 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 2.089 | 8.278 |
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
| lpflow_clkinvkapwr | A=0 | 1 | 0.001287 | 1 | 0.03029 | 1 |
| lpflow_clkinvkapwr | A=0 | 2 | 0.002574 | 2 | 0.08162 | 2.69 |
| lpflow_clkinvkapwr | A=0 | 4 | 0.005147 | 4 | 0.2478 | 8.18 |
| lpflow_clkinvkapwr | A=0 | 8 | 0.01029 | 8 | 0.5733 | 18.9 |
| lpflow_clkinvkapwr | A=0 | 16 | 0.02059 | 16 | 1.347 | 44.5 |
| lpflow_clkinvkapwr | A=1 | 1 | 0.9168 | 1 | 0.2771 | 1 |
| lpflow_clkinvkapwr | A=1 | 2 | 1.551 | 1.69 | 1.086 | 3.92 |
| lpflow_clkinvkapwr | A=1 | 4 | 3.102 | 3.38 | 2.160 | 7.8 |
| lpflow_clkinvkapwr | A=1 | 8 | 6.205 | 6.77 | 4.316 | 15.6 |
| lpflow_clkinvkapwr | A=1 | 16 | 12.41 | 13.5 | 8.624 | 31.1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 1 | 0.5183 | 1 | 0.4096 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 2 | 1.035 | 2 | 0.7505 | 1.83 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 4 | 2.071 | 4 | 1.448 | 3.53 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 8 | 0.05574 | 0.108 | 0.6150 | 1.5 |
| lpflow_isobufsrc | A=0 SLEEP=0 | 16 | 0.1115 | 0.215 | 1.195 | 2.92 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 1 | 0.5183 | 1 | 0.4058 | 1 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 2 | 1.035 | 2 | 0.7472 | 1.84 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 4 | 2.071 | 4 | 1.445 | 3.56 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 8 | 4.143 | 7.99 | 2.902 | 7.15 |
| lpflow_isobufsrc | A=0 SLEEP=1 | 16 | 8.285 | 16 | 5.814 | 14.3 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 1 | 0.4924 | 1 | 0.03051 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 2 | 0.4988 | 1.01 | 0.07248 | 2.38 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 4 | 0.5426 | 1.1 | 0.5046 | 16.5 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 8 | 1.085 | 2.2 | 1.048 | 34.4 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 2.170 | 4.41 | 2.137 | 70 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 1 | 0.4922 | 1 | 0.03649 | 1 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 2 | 0.4984 | 1.01 | 0.06843 | 1.88 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 4 | 0.5417 | 1.1 | 0.4563 | 12.5 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 8 | 5.171 | 10.5 | 3.603 | 98.7 |
| lpflow_isobufsrc | A=1 SLEEP=1 | 16 | 10.34 | 21 | 7.191 | 197 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 1 | 0.8972 | 1 | 0.1160 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 2 | 1.491 | 1.66 | 0.8343 | 7.19 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.525 | 2.81 | 1.554 | 13.4 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 1 | 1.413 | 1 | 0.4651 | 1 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 2 | 1.416 | 1 | 0.4782 | 1.03 |
| lpflow_lsbuf_lh_isowell_tap | A=1 | 4 | 1.423 | 1.01 | 0.5189 | 1.12 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 1 | 0.8972 | 1 | 0.1160 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 2 | 1.491 | 1.66 | 0.8343 | 7.19 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.525 | 2.81 | 1.554 | 13.4 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 1 | 1.413 | 1 | 0.4651 | 1 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 2 | 1.416 | 1 | 0.4783 | 1.03 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=1 | 4 | 1.423 | 1.01 | 0.5189 | 1.12 |
| lpflow_clkbufkapwr | A=0 | 1 | 0.4406 | 1 | 0.04567 | 1 |
| lpflow_clkbufkapwr | A=0 | 2 | 1.035 | 2.35 | 0.7688 | 16.8 |
| lpflow_clkbufkapwr | A=0 | 4 | 2.070 | 4.7 | 1.490 | 32.6 |
| lpflow_clkbufkapwr | A=0 | 8 | 4.139 | 9.39 | 3.003 | 65.7 |
| lpflow_clkbufkapwr | A=0 | 16 | 8.278 | 18.8 | 6.053 | 133 |
| lpflow_clkbufkapwr | A=1 | 1 | 0.4406 | 1 | 0.04567 | 1 |
| lpflow_clkbufkapwr | A=1 | 2 | 0.5196 | 1.18 | 0.4676 | 10.2 |
| lpflow_clkbufkapwr | A=1 | 4 | 0.5222 | 1.19 | 0.6259 | 13.7 |
| lpflow_clkbufkapwr | A=1 | 8 | 1.044 | 2.37 | 1.356 | 29.7 |
| lpflow_clkbufkapwr | A=1 | 16 | 2.089 | 4.74 | 2.879 | 63 |
| lpflow_decapkapwr | always | 3 | 0 |  | 2.434 | 1 |
| lpflow_decapkapwr | always | 4 | 0 |  | 2.434 | 1 |
| lpflow_decapkapwr | always | 6 | 0 |  | 2.434 | 1 |
| lpflow_decapkapwr | always | 8 | 0 |  | 2.434 | 1 |
| lpflow_decapkapwr | always | 12 | 0 |  | 2.434 | 1 |

Not monotonic in drive strength:

- lpflow_isobufsrc A=0 SLEEP=0, ours: _8 (0.05574 pW) under _4 (2.071 pW).
- lpflow_isobufsrc A=0 SLEEP=0, shipped: _8 (0.6150 pW) under _4 (1.448 pW).

The largest departure from the kit's scaling is lpflow_isobufsrc A=1 SLEEP=0 at _16: 4.41 times the weakest drive here against 70 shipped (1.20 decade).

| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |
| --- | --- | ---: | ---: | ---: | ---: |
| lpflow_clkinvkapwr | A=0 | 16 | 16 | 44.5 | 0.44 |
| lpflow_isobufsrc | A=1 SLEEP=0 | 16 | 4.41 | 70 | 1.20 |
| lpflow_lsbuf_lh_isowell_tap | A=0 | 4 | 2.81 | 13.4 | 0.68 |
| lpflow_lsbuf_lh_hl_isowell_tap | A=0 | 4 | 2.81 | 13.4 | 0.68 |
| lpflow_clkbufkapwr | A=1 | 16 | 4.74 | 63 | 1.12 |
