# Leakage findings at ff_150C_1v95, model extrapolation

Run: `python -m utdrip.compare --corner ff_150C_1v95, 2026-12-21 13:26 UTC`

The models are used here past 125 C, the highest temperature they are trusted at, so every figure of this corner is a model extrapolation.

The kit ships no Liberty at this corner, so no state is graded and no kit median applies.

The states are measured in ngspice (build/states/ff_150C_1v95.csv). Powers are in pW. A share marked unresolved in the last column moved by 5% or more between gmin and ten times gmin, so it is a gmin upper bound, with the zero-gmin figure beside it where every free node moved by less than 1 mV.

| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | VPWRIN | leaking device (W/L um); its monitor figures at VDD | note |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |
| lpflow_clkinvkapwr_2 | A=0 | 754.6 | 0 | 754.6 |  |  | X0 sky130_fd_pr__nfet_01v8 0.42/0.15; Ioff 4.28e-10 A/um, SS 128.6 mV/dec, DIBL 72.7 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_clkinvkapwr_2 | A=1 | 26730 | 0 | 26730 |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V | no DC path in the models: VPWR written as 0 |
| lpflow_isobufsrc_4 | A=0 SLEEP=0 | 36040 | 36040 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrc_4 | A=0 SLEEP=1 | 2635 | 2635 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=0 | 13060 | 13060 |  |  |  | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrc_4 | A=1 SLEEP=1 | 31370 | 31370 |  |  |  | X14 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=0 | 9753 | 9753 |  |  |  | X4 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_inputiso1p_1 | A=0 SLEEP=1 | 1715 | 1715 |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.49e-09 A/um, SS 112.4 mV/dec, DIBL 42.4 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=0 | 1884 | 1884 |  |  |  | X5 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.49e-09 A/um, SS 112.4 mV/dec, DIBL 42.4 mV/V |  |
| lpflow_inputiso1p_1 | A=1 SLEEP=1 | 960.3 | 960.3 |  |  |  | X2 sky130_fd_pr__nfet_01v8 0.65/0.15; Ioff 3.75e-10 A/um, SS 132.2 mV/dec, DIBL 75.3 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=0 | 179500 | 36040 | 143400 |  |  | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=0 SLEEP=1 | 146100 | 2635 | 143400 |  |  | X53 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=0 | 54580 | 13060 | 41520 |  |  | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_isobufsrckapwr_16 | A=1 SLEEP=1 | 174800 | 31370 | 143400 |  |  | X26 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=0 | 22440 | 22440 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | 6628 | 6628 |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 2.43e-09 A/um, SS 112.4 mV/dec, DIBL 46.1 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=0 SLEEP_B=1 Q=0 | 21670 | 21670 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=0 | 23790 | 23790 |  |  |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V | level kept in 5 of 5 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | 5806 | 5806 |  |  |  | X6 sky130_fd_pr__pfet_01v8_hvt 0.55/0.15; Ioff 2.43e-09 A/um, SS 112.4 mV/dec, DIBL 46.1 mV/V | level kept in 4 of 4 converged |
| lpflow_inputisolatch_1 | D=1 SLEEP_B=1 Q=1 | 7481 | 7481 |  |  |  | X2 sky130_fd_pr__pfet_01v8_hvt 0.42/0.15; Ioff 1.49e-09 A/um, SS 112.4 mV/dec, DIBL 42.4 mV/V | level kept in 5 of 5 converged |
| lpflow_lsbuf_lh_isowell_tap_1 | A=0 | 14630 | 14200 |  | 422.0 |  | X11 sky130_fd_pr__pfet_01v8_hvt 0.79/0.15; Ioff 3.68e-09 A/um, SS 112.4 mV/dec, DIBL 77.6 mV/V |  |
| lpflow_lsbuf_lh_isowell_tap_1 | A=1 | 23200 | 14210 |  | 8987 |  | X10 sky130_fd_pr__pfet_01v8_hvt 1/0.15; Ioff 4.53e-09 A/um, SS 112.5 mV/dec, DIBL 93.4 mV/V |  |

## KAPWR and VPWR

The devices whose channel ends on each supply pin, from the extracted netlist, the p-channel devices whose well current is booked to it, and the share each pin drew over the cell's measured states. Powers in pW.

| cell | pin | pg_type | devices with a channel on it | wells booked to it | least share | greatest share |
| --- | --- | --- | --- | ---: | ---: | ---: |
| lpflow_clkinvkapwr_2 | KAPWR | backup_power | 3 × pfet_01v8_hvt 1/0.15 | 3 | 754.6 | 26730 |
| lpflow_clkinvkapwr_2 | VPWR | primary_power | none | 0 | 0 | 0 |
| lpflow_isobufsrckapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 | 41520 | 143400 |
| lpflow_isobufsrckapwr_16 | VPWR | primary_power | 5 × pfet_01v8_hvt 1/0.15 | 9 | 2635 | 36040 |

VPWR reaches no device of lpflow_clkinvkapwr_2: it carries wiring capacitance only, and its share is 0 in every state.
