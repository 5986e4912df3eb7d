# Model load

Run: `utdrip models --check ss_n40C_1v60, 2026-12-20 11:33 UTC`

Every value printed by the states session of each built cell at ss_n40C_1v60, from the generated FET-only model file against the kit's whole section. A relative difference above 1e-09 fails.

| cell | values | largest relative difference | where | whole-section session (s) |
| --- | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 514 | 0 | - | 7.2 |
| lpflow_isobufsrc_4 | 3388 | 0 | - | 35.3 |
| lpflow_inputiso1p_1 | 1228 | 0 | - | 7.1 |
| lpflow_isobufsrckapwr_16 | 10648 | 0 | - | 17.6 |
| lpflow_inputisolatch_1 | 4740 | 0 | - | 10.3 |
| lpflow_lsbuf_lh_isowell_tap_1 | 1534 | 0 | - | 8.4 |
