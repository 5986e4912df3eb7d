# Leakage findings at tt_150C_1v80, model extrapolation

Run: `python -m utdrip.compare --corner tt_150C_1v80, 2026-12-21 13:26 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

The kit ships no Liberty at this corner, so no state is graded and no kit median applies.

The states are measured in ngspice (build/states/tt_150C_1v80.csv). Powers are in pW. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound, with the zero-gmin figure beside it where every free node moved by less than 1 mV.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 146.5 | 0 | 146.5 |  |  | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 6.39e-11 A/um, SS 120.7 mV/dec, DIBL 61.6 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 1030 | 0 | 1030 |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 1435 | 1435 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 696.0 | 696.0 |  |  |  | X12 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 9.84e-11 A/um, SS 125.8 mV/dec, DIBL 64.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 1580 | 1580 |  |  |  | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 1798 | 1798 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 571.8 | 571.8 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 370.7 | 370.7 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 9.84e-11 A/um, SS 125.8 mV/dec, DIBL 64.1 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 347.5 | 347.5 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 9.84e-11 A/um, SS 125.8 mV/dec, DIBL 64.1 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 315.8 | 315.8 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 9.84e-11 A/um, SS 125.8 mV/dec, DIBL 64.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 6652 | 1435 | 5217 |  |  | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 5913 | 696.0 | 5217 |  |  | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 3983 | 1580 | 2403 |  |  | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 7015 | 1798 | 5217 |  |  | X49 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 1408 | 1408 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V | level kept in 4 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 1026 | 1026 |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.94e-10 A/um, SS 111.1 mV/dec, DIBL 42.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 1408 | 1408 |  |  |  | X11 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 1442 | 1442 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V | level kept in 4 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 1007 | 1007 |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 1.94e-10 A/um, SS 111.1 mV/dec, DIBL 42.5 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 1148 | 1148 |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 7.95e-11 A/um, SS 110.7 mV/dec, DIBL 36.3 mV/V | level kept in 4 of 4 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 1671 | 1556 |  | 114.5 |  | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 1.87e-10 A/um, SS 110.9 mV/dec, DIBL 51.7 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 1976 | 1560 |  | 415.9 |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 1.56e-10 A/um, SS 110.7 mV/dec, DIBL 55.1 mV/V |  |

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 146.5 | 1030 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 2403 | 5217 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 696.0 | 1798 |

VPWR reaches no device of lpflow_clkinvkapwr_2: it carries wiring capacitance only, and its share is 0 in every state.
