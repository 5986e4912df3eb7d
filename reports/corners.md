# Kit median per corner

Each corner grades both libraries against its own shipped table, and each is released where its kit median, the median of abs(e) over its graded cell-states, is at most 50%. The decision is committed in utdrip.toml and held to the measured median by `make gates`. A corner past 125 C has no shipped table and is released on our own figures, as a model extrapolation.

| corner | process | temperature (C) | VDD (V) | library | graded states | kit median | decision | run |
| --- | --- | ---: | ---: | --- | ---: | ---: | --- | --- |
| tt_025C_1v80 | tt | 25 | 1.80 | named | 22 | 74.1% | left out, kit median 74.1% over the 50% limit | `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:22 UTC` |
| tt_025C_1v80 | tt | 25 | 1.80 | section | 65 | 66.4% | left out, kit median 66.4% over the 50% limit | `python -m utdrip.compare --corner tt_025C_1v80, 2026-12-21 13:22 UTC` |
| ss_n40C_1v60 | ss | -40 | 1.60 | named | 22 | 36.6% | released | `python -m utdrip.compare --corner ss_n40C_1v60, 2026-12-21 13:22 UTC` |
| ss_n40C_1v60 | ss | -40 | 1.60 | section | 57 | 96.6% | left out, kit median 96.6% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v60, 2026-12-21 13:22 UTC` |
| ff_100C_1v95 | ff | 100 | 1.95 | named | 22 | 94.4% | left out, kit median 94.4% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:23 UTC` |
| ff_100C_1v95 | ff | 100 | 1.95 | section | 65 | 93.7% | left out, kit median 93.7% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v95, 2026-12-21 13:23 UTC` |
| tt_100C_1v80 | tt | 100 | 1.80 | named | 22 | 94.8% | left out, kit median 94.8% over the 50% limit | `python -m utdrip.compare --corner tt_100C_1v80, 2026-12-21 13:23 UTC` |
| tt_100C_1v80 | tt | 100 | 1.80 | section | 65 | 94.4% | left out, kit median 94.4% over the 50% limit | `python -m utdrip.compare --corner tt_100C_1v80, 2026-12-21 13:23 UTC` |
| ss_n40C_1v28 | ss | -40 | 1.28 | named | 16 | 63.9% | left out, kit median 63.9% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v28, 2026-12-21 13:23 UTC` |
| ss_n40C_1v28 | ss | -40 | 1.28 | section | 49 | 55.3% | left out, kit median 55.3% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v28, 2026-12-21 13:23 UTC` |
| ss_n40C_1v35 | ss | -40 | 1.35 | named | 16 | 65.1% | left out, kit median 65.1% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v35, 2026-12-21 13:23 UTC` |
| ss_n40C_1v35 | ss | -40 | 1.35 | section | 57 | 57.1% | left out, kit median 57.1% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v35, 2026-12-21 13:23 UTC` |
| ss_n40C_1v40 | ss | -40 | 1.40 | named | 16 | 57.0% | left out, kit median 57.0% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v40, 2026-12-21 13:23 UTC` |
| ss_n40C_1v40 | ss | -40 | 1.40 | section | 53 | 64.2% | left out, kit median 64.2% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v40, 2026-12-21 13:23 UTC` |
| ss_n40C_1v44 | ss | -40 | 1.44 | named | 16 | 53.7% | left out, kit median 53.7% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:24 UTC` |
| ss_n40C_1v44 | ss | -40 | 1.44 | section | 57 | 63.6% | left out, kit median 63.6% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v44, 2026-12-21 13:24 UTC` |
| ss_n40C_1v76 | ss | -40 | 1.76 | named | 16 | 27.7% | released | `python -m utdrip.compare --corner ss_n40C_1v76, 2026-12-21 13:24 UTC` |
| ss_n40C_1v76 | ss | -40 | 1.76 | section | 53 | 99.9% | left out, kit median 99.9% over the 50% limit | `python -m utdrip.compare --corner ss_n40C_1v76, 2026-12-21 13:24 UTC` |
| ss_100C_1v40 | ss | 100 | 1.40 | named | 22 | 99.8% | left out, kit median 99.8% over the 50% limit | `python -m utdrip.compare --corner ss_100C_1v40, 2026-12-21 13:24 UTC` |
| ss_100C_1v40 | ss | 100 | 1.40 | section | 65 | 99.8% | left out, kit median 99.8% over the 50% limit | `python -m utdrip.compare --corner ss_100C_1v40, 2026-12-21 13:24 UTC` |
| ss_100C_1v60 | ss | 100 | 1.60 | named | 22 | 99.8% | left out, kit median 99.8% over the 50% limit | `python -m utdrip.compare --corner ss_100C_1v60, 2026-12-21 13:25 UTC` |
| ss_100C_1v60 | ss | 100 | 1.60 | section | 65 | 99.8% | left out, kit median 99.8% over the 50% limit | `python -m utdrip.compare --corner ss_100C_1v60, 2026-12-21 13:25 UTC` |
| ff_n40C_1v56 | ff | -40 | 1.56 | named | 22 | 40.9% | released | `python -m utdrip.compare --corner ff_n40C_1v56, 2026-12-21 13:25 UTC` |
| ff_n40C_1v56 | ff | -40 | 1.56 | section | 65 | 90.7% | left out, kit median 90.7% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v56, 2026-12-21 13:25 UTC` |
| ff_n40C_1v65 | ff | -40 | 1.65 | named | 22 | 47.7% | released | `python -m utdrip.compare --corner ff_n40C_1v65, 2026-12-21 13:25 UTC` |
| ff_n40C_1v65 | ff | -40 | 1.65 | section | 65 | 94.9% | left out, kit median 94.9% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v65, 2026-12-21 13:25 UTC` |
| ff_n40C_1v76 | ff | -40 | 1.76 | named | 16 | 52.5% | left out, kit median 52.5% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v76, 2026-12-21 13:25 UTC` |
| ff_n40C_1v76 | ff | -40 | 1.76 | section | 61 | 98.3% | left out, kit median 98.3% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v76, 2026-12-21 13:25 UTC` |
| ff_n40C_1v95 | ff | -40 | 1.95 | named | 16 | 59.2% | left out, kit median 59.2% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v95, 2026-12-21 13:25 UTC` |
| ff_n40C_1v95 | ff | -40 | 1.95 | section | 64 | 97.1% | left out, kit median 97.1% over the 50% limit | `python -m utdrip.compare --corner ff_n40C_1v95, 2026-12-21 13:25 UTC` |
| ff_100C_1v65 | ff | 100 | 1.65 | named | 22 | 94.3% | left out, kit median 94.3% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v65, 2026-12-21 13:26 UTC` |
| ff_100C_1v65 | ff | 100 | 1.65 | section | 65 | 94.1% | left out, kit median 94.1% over the 50% limit | `python -m utdrip.compare --corner ff_100C_1v65, 2026-12-21 13:26 UTC` |
| tt_150C_1v80 | tt | 150 | 1.80 | named | 0 | none, no shipped table | released, model extrapolation | `python -m utdrip.compare --corner tt_150C_1v80, 2026-12-21 13:26 UTC` |
| ss_150C_1v60 | ss | 150 | 1.60 | named | 0 | none, no shipped table | released, model extrapolation | `python -m utdrip.compare --corner ss_150C_1v60, 2026-12-21 13:26 UTC` |
| ff_150C_1v95 | ff | 150 | 1.95 | named | 0 | none, no shipped table | released, model extrapolation | `python -m utdrip.compare --corner ff_150C_1v95, 2026-12-21 13:26 UTC` |

- named: kit median from 27.7% at ss_n40C_1v76 to 99.8% at ss_100C_1v60; released at ss_n40C_1v60, ss_n40C_1v76, ff_n40C_1v56, ff_n40C_1v65.
- section: kit median from 55.3% at ss_n40C_1v28 to 99.9% at ss_n40C_1v76; released at no shipped corner.

![Kit median against temperature and supply](plots/corners.png)
