# Model load

Run: `utdrip models --check ss_n40C_1v60, 2026-12-20 05:41 UTC`

Every value printed by the states session of each built cell at ss_n40C_1v60, from the generated FET-only model file against the kit's whole section. A relative difference above 1e-09 fails.

| cell | values | largest relative difference | where | whole-section session (s) |
| --- | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 464 | 0 | - | 4.7 |
| lpflow_isobufsrc_4 | 3028 | 0 | - | 6.1 |
| lpflow_inputiso1p_1 | 1108 | 0 | - | 4.4 |
| lpflow_isobufsrckapwr_16 | 9488 | 0 | - | 6.7 |
| lpflow_inputisolatch_1 | 4260 | 0 | - | 5.5 |
| lpflow_lsbuf_lh_isowell_tap_1 | 1374 | 0 | - | 4.4 |
