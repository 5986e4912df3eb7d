# Model load

Run: `utdrip models --check ss_n40C_1v60, 2026-12-20 12:47 UTC`

Every value printed by the states session of each built cell at ss_n40C_1v60, from the generated FET-only model file against the kit's whole section. A relative difference above 1e-09 fails.

| cell | values | largest relative difference | where | whole-section session (s) |
| --- | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 514 | 0 | - | 5.2 |
| lpflow_isobufsrc_4 | 3388 | 0 | - | 9.7 |
| lpflow_inputiso1p_1 | 1228 | 0 | - | 5.5 |
| lpflow_isobufsrckapwr_16 | 10648 | 0 | - | 7.7 |
| lpflow_inputisolatch_1 | 4740 | 0 | - | 7.8 |
| lpflow_lsbuf_lh_isowell_tap_1 | 1534 | 0 | - | 5.3 |
