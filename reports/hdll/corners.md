# Kit median per corner

Each corner grades both libraries against its own shipped table, and each is released where its kit median, the median of abs(e) over its graded cell-states, is at most 50%. The decision is committed in utdrip.toml and held to the measured median by `make gates`. A corner past 125 C has no shipped table and is released on our own figures, as a model extrapolation.

| corner | process | temperature (C) | VDD (V) | library | graded states | kit median | decision | run |
| --- | --- | ---: | ---: | --- | ---: | ---: | --- | --- |
| tt_025C_1v80 | tt | 25 | 1.80 | named | 8 | 85.4% | left out, kit median 85.4% over the 50% limit | `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:31 UTC` |
| tt_025C_1v80 | tt | 25 | 1.80 | section | 28 | 99.9% | left out, kit median 99.9% over the 50% limit | `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:31 UTC` |
| ss_n40C_1v44 | ss | -40 | 1.44 | named | 0 | none | left out, no cell-state can be graded: the kit ships no leakage_power group for either twin | `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:31 UTC` |
| ss_n40C_1v44 | ss | -40 | 1.44 | section | 0 | none | left out, no cell-state can be graded: the kit ships no leakage_power group for any section twin | `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:31 UTC` |
| ff_100C_1v95 | ff | 100 | 1.95 | named | 8 | 95.7% | left out, kit median 95.7% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:31 UTC` |
| ff_100C_1v95 | ff | 100 | 1.95 | section | 28 | 96.8% | left out, kit median 96.8% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:31 UTC` |

- named: kit median from 85.4% at tt_025C_1v80 to 95.7% at ff_100C_1v95; released at no shipped corner.
- section: kit median from 96.8% at ff_100C_1v95 to 99.9% at tt_025C_1v80; released at no shipped corner.

![Kit median against temperature and supply](plots/corners.png)
