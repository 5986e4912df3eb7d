# Model load

Run: `utdrip models --check ss_n40C_1v60, 2026-12-21 13:07 UTC`

Every value printed by the states session of each cell at ss_n40C_1v60, from the generated FET-only model file against the kit's whole section. A relative difference above 1e-09 fails.

This run took the study sample alone. CI runs the studies on the sample of utdrip.toml (10 of 34 cells): lpflow_clkinvkapwr_2, lpflow_isobufsrc_4, lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16, lpflow_inputisolatch_1, lpflow_lsbuf_lh_isowell_tap_1, lpflow_lsbuf_lh_hl_isowell_tap_1, lpflow_isobufsrc_1, lpflow_clkbufkapwr_1, lpflow_bleeder_1. `make all` runs them on every cell.

| cell | values | largest relative difference | where | whole-section session (s) |
| --- | ---: | ---: | --- | ---: |
| lpflow_clkinvkapwr_2 | 412 | 0 | - | 5.2 |
| lpflow_isobufsrc_4 | 2542 | 0 | - | 6.2 |
| lpflow_inputiso1p_1 | 984 | 0 | - | 5.1 |
| lpflow_isobufsrckapwr_16 | 8520 | 0 | - | 8.4 |
| lpflow_inputisolatch_1 | 4582 | 0 | - | 8.2 |
| lpflow_lsbuf_lh_isowell_tap_1 | 1228 | 0 | - | 5.1 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 1228 | 0 | - | 5.2 |
| lpflow_isobufsrc_1 | 922 | 0 | - | 5.3 |
| lpflow_clkbufkapwr_1 | 348 | 0 | - | 4.9 |
| lpflow_bleeder_1 | 534 | 0 | - | 5.0 |
