# Leakage findings at ss_150C_1v60, model extrapolation

Run: `python -m utdrip.compare --corner ss_150C_1v60, 2026-12-21 13:26 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

The kit ships no Liberty at this corner, so no state is graded and no kit median applies.

The states are measured in ngspice (build/states/ss_150C_1v60.csv). Powers are in pW. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound, with the zero-gmin figure beside it where every free node moved by less than 1 mV.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 48.34 | 0 | 48.34 |  |  | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 3.03e-12 A/um, SS 105.4 mV/dec, DIBL 55.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 230.9 | 0 | 230.9 |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 299.2 | 299.2 |  |  |  | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 278.0 | 278.0 |  |  |  | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 662.8 | 662.8 |  |  |  | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 662.1 | 662.1 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 198.3 | 198.3 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 222.0 | 222.0 |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 4.32e-12 A/um, SS 110.2 mV/dec, DIBL 29.9 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 191.5 | 191.5 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 191.2 | 191.2 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 1123 | 299.2 | 823.7 |  |  | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 1102 | 278.0 | 823.7 |  |  | X23 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 1231 | 662.8 | 568.5 |  |  | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 1486 | 662.1 | 823.7 |  |  | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 540.7 | 540.7 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 488.7 | 488.7 |  |  |  | X9 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 549.6 | 549.6 |  |  |  | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 541.2 | 541.2 |  |  |  | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 488.6 | 488.6 |  |  |  | X9 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.67e-11 A/um, SS 122.8 mV/dec, DIBL 63.2 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 516.0 | 516.0 |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 4.32e-12 A/um, SS 110.2 mV/dec, DIBL 29.9 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 692.2 | 631.3 |  | 60.85 |  | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.77e-11 A/um, SS 109.8 mV/dec, DIBL 41.5 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 776.1 | 634.6 |  | 141.6 |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.48e-11 A/um, SS 109.5 mV/dec, DIBL 42.5 mV/V |  |

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 48.34 | 230.9 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 568.5 | 823.7 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 278.0 | 662.8 |

VPWR reaches no device of lpflow_clkinvkapwr_2: it carries wiring capacitance only, and its share is 0 in every state.
