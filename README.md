# utdrip

utdrip measures the state-dependent leakage of the 34 lpflow cells of sky130_fd_sc_hd from their extracted transistor netlists in ngspice, grades the kit's shipped Liberty against those figures, and writes a leakage Liberty of its own that OpenSTA and Yosys read. Every figure in a written file comes from the project's own ngspice runs. Each state's leakage is booked to the supply pin that feeds it (VPWR, KAPWR, LOWLVPWR or VPWRIN), and a separate ngspice reference proves every written figure through OpenSTA.

## Set-up

On a machine of the chip kind (ngspice 45, OpenSTA, Yosys, `signoff` and the sky130A PDK under $PDK_ROOT), from a clone:

```
make all     # venv, netlists, model files, device monitor, states, load check, low-supply study, plain study, pin capacitance, solver study, temperature study, kit grading, Liberty, library check, Yosys mapping, proof, gates, the hdll twins, signoff
make test    # the pytest suite
```

`bash .ci/run` does both from a clean tree, with the studies on their sample, and prints the stage times and signoff/pending.

ngspice runs with no compatibility mode, so keep a .spiceinit out of HOME: the PDK's ngbehavior=hsa takes another model bin for a device exactly on a width boundary, and the written figures hold for no mode (doc/method.md, section Leakage measurement).

## Corners

Every corner the kit ships for sky130_fd_sc_hd is characterised, and the six named cells also at 150 C. Each corner writes two libraries where they are released: the named library of the six cells of the specification (utdrip_lpflow_CORNER.lib: clkinvkapwr_2, isobufsrc_4, inputiso1p_1, isobufsrckapwr_16, inputisolatch_1 and lsbuf_lh_isowell_tap_1) and the section library of the other 28 (utdrip_lpflow_section_CORNER.lib). Each is graded against the corner's own shipped table and released where its kit median, the median of abs(e) over the graded cell-states of the cells it keeps there, is at most 50%. The medians come from `make compare` of 2026-12-21; reports/corners.md gives each with its graded states and a plot against temperature and supply.

| corner | VDD (V) | temperature (C) | named: kit median | section: kit median | written libraries |
| --- | ---: | ---: | --- | --- | --- |
| tt_025C_1v80 | 1.80 | 25 | 74.1%, left out | 66.4%, left out | none |
| tt_100C_1v80 | 1.80 | 100 | 94.8%, left out | 94.4%, left out | none |
| ss_n40C_1v28 | 1.28 | -40 | 63.9%, left out | 55.3%, left out | none |
| ss_n40C_1v35 | 1.35 | -40 | 65.1%, left out | 57.1%, left out | none |
| ss_n40C_1v40 | 1.40 | -40 | 57.0%, left out | 64.2%, left out | none |
| ss_n40C_1v44 | 1.44 | -40 | 53.7%, left out | 63.6%, left out | none |
| ss_n40C_1v60 | 1.60 | -40 | 36.6% | 96.6%, left out | utdrip_lpflow_ss_n40C_1v60.lib |
| ss_n40C_1v76 | 1.76 | -40 | 27.7% | 99.9%, left out | utdrip_lpflow_ss_n40C_1v76.lib (without inputisolatch_1) |
| ss_100C_1v40 | 1.40 | 100 | 99.8%, left out | 99.8%, left out | none |
| ss_100C_1v60 | 1.60 | 100 | 99.8%, left out | 99.8%, left out | none |
| ff_n40C_1v56 | 1.56 | -40 | 40.9% | 90.7%, left out | utdrip_lpflow_ff_n40C_1v56.lib |
| ff_n40C_1v65 | 1.65 | -40 | 47.7% | 94.9%, left out | utdrip_lpflow_ff_n40C_1v65.lib |
| ff_n40C_1v76 | 1.76 | -40 | 52.5%, left out | 98.3%, left out | none |
| ff_n40C_1v95 | 1.95 | -40 | 59.2%, left out | 97.1%, left out | none |
| ff_100C_1v65 | 1.65 | 100 | 94.3%, left out | 94.1%, left out | none |
| ff_100C_1v95 | 1.95 | 100 | 94.4%, left out | 93.7%, left out | none |
| tt_150C_1v80 | 1.80 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_tt_150C_1v80.lib, model extrapolation |
| ss_150C_1v60 | 1.60 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_ss_150C_1v60.lib, model extrapolation |
| ff_150C_1v95 | 1.95 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_ff_150C_1v95.lib, model extrapolation |

A cell with a state that fails its screen at a corner, or whose proof reference does not converge there, is left out at that corner by name and out of its library's median (left_out in utdrip.toml, doc/method.md, section States that fail at the new corners). The latch is left out at five of the six ss -40 C corners and at ff_n40C_1v76 and ff_n40C_1v95, inputiso0n_1 and inputiso0p_1 at every ss -40 C corner, and a few isobufsrc sizes, clkinvkapwr_16, clkbufkapwr_16 and decapkapwr_3 at one or two corners each. No cell is left out to keep a median under the limit, and every left-out item stands in signoff/pending with its reason.

## What a designer should know

- **The kit's tables.** At the four 100 C corners both libraries miss the models by 93.7% to 99.8%, and at tt_025C_1v80 by 74.1% and 66.4%. The named library comes within 50% only at four -40 C corners (ss at 1.60 and 1.76 V, ff at 1.56 and 1.65 V), and the section library at none, its least miss 55.3% at ss_n40C_1v28. At ff_100C_1v95 30 of 32 swept states meet their shipped value only at a median of 154.2 C, so the ff tables read as made hotter than their name (reports/findings_ff_100C_1v95.md, section Why the shipped values differ). Our own figures are in every corner's findings, released or not.
- **KAPWR is primary_power in our libraries.** The kit declares KAPWR a backup_power pin, and OpenSTA 3.1.0 counts only leakage groups related to a primary_power pin, so on the kit's pin type report_power would drop every KAPWR share and give clkinvkapwr_2 the mean of its states in both. Our libraries keep each share on its own pin through related_pg_pin and write KAPWR as primary_power. always_on, the always_on pins and the power_down_function on KAPWR stay as the kit has them. A flow that needs KAPWR as a backup supply, such as a UPF-aware implementation tool, takes the pin types from the kit's library. With this, report_power gives every instance of a written library its state's total, every share counted: the proof holds each released library, read as written with set_case_analysis, to max(5%, 1 pW) of the reference in every state it walks (reports/proof_CORNER.md, section Written libraries against the reference).
- **Level shifters** book their input stage and its well to VPWRIN or LOWLVPWR. lsbuf_lh_isowell_4 is extracted with its two VGND rails joined, because the kit's SPICE leaves its lower rail floating (doc/method.md, section Level shifters).
- **The 150 C corners** use the models past 125 C, so every figure there is a model extrapolation; their libraries say so in a library-level comment (reports/temperature.md).
- **Cells with no logic.** The decaps have no DC path in the models and are written as 0 W, against the 3.24 pW the kit ships at tt; the bleeder with SHORT high draws a designed current (94.6 uW at tt), not leakage (reports/findings_CORNER.md, section Cells with no logic).
- **hdll twins.** The nine hdll twins run the same flow at the three corners hdll ships (`make hdll`, reports/hdll). No hdll library is released: the kit misses ours by 85% to 99.9%, and at ss_n40C_1v44 it ships no leakage state for any twin.

## Sign-off

The project is signed off with `signoff`, a tool it needs and does not contain (`signoff help models`). `make signoff` runs `signoff run` on signoff/lpflow.toml (the named library), signoff/lpflow-section.toml (the section library), signoff/lpflow-hot.toml (the 150 C corners) and signoff/lpflow-hdll.toml, which re-simulate the written libraries against the same extracted netlists. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

signoff/lpflow.limits.toml, signoff/lpflow-section.limits.toml, signoff/lpflow-hot.limits.toml and signoff/lpflow-hdll.limits.toml are the locked part of the specification and must equal the shared lock; `signoff lock` compares them. Each [[corner]] entry of a configuration names its library's file where it is released; a corner without one stands in signoff/pending as NAME:liberty:CORNER/present with its measured median.

## Flow

| target | reads | writes |
| --- | --- | --- |
| netlists | kit GDS through `signoff extract`, kit SPICE | build/extracted, build/netlists, build/plain/netlists |
| models | kit model library, build/netlists | build/models/CORNER.spice (generated FET-only load, never committed) |
| monitor | build/netlists, kit model library | build/monitor/CORNER.csv, reports/monitor_CORNER.md, reports/plots/monitor_CORNER.png; fails on a sweep that does not fit and stands in no pending row |
| states | build/netlists, build/models | build/states/CORNER.csv, CORNER_observations.csv |
| loadcheck | build/netlists, kit model library | reports/model_load.md; fails when the generated load moves a printed value by more than 1e-9 |
| lowsupply | build/netlists, build/models | build/lowsupply/tt_025C_1v80.csv, shown in the tt findings (a study, never written to Liberty) |
| plain | build/plain/netlists | build/plain/states/CORNER.csv at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 (a study, never written to Liberty) |
| capacitance | build/netlists | build/capacitance/CORNER.csv |
| study | build/netlists | reports/tolerance.md |
| temperature | build/netlists, build/models, build/states, kit Liberty at 100 C | reports/temperature.md, reports/plots/temperature_CELL.png, build/temperature/steps.csv (a study, never written to Liberty); fails when the sweep misses the states stage at a compared corner |
| compare | build/states, build/plain/states, build/monitor, kit Liberty | reports/findings_CORNER.md, reports/plots/*.png, build/compare/CORNER.json, reports/corners.md and reports/plots/corners.png after the last corner |
| lib | build/states, build/capacitance, utdrip.toml | build/char/CORNER/CELL.lib, build/lib/CORNER/utdrip_lpflow_CORNER.lib and utdrip_lpflow_section_CORNER.lib (each where released) |
| libcheck | build/char, build/lib | nothing; fails when a cell's least or greatest state or cell_leakage_power disagrees with its groups, or a group is negative |
| mapcheck | build/lib, yosys/iso_wrap.v | build/map/CORNER; fails unless Yosys maps the wrapper onto the libraries of the corner, read together (onto its characterisation library where they lack a gate the wrapper needs, which the line names), and OpenSTA reads it back silently |
| proof | build/char, build/extracted, proof/, sta/proof.tcl | reports/proof_CORNER.md, build/proof/CORNER; fails on a missed bound |
| gates | build/compare, build/lib, signoff/pending, signoff/*.toml, utdrip.toml | nothing; fails on a missed gate |
| hdll | the same stages with utdrip-hdll.toml | build/hdll, reports/hdll |
| signoff | build/lib, build/extracted, build/hdll | build/signoff/NAME/report.json for lpflow, lpflow-section, lpflow-hot and lpflow-hdll |

The studies (loadcheck, lowsupply, plain, study, temperature and their hdll runs) take only the cells listed under `[sample]` in the configuration, which is what CI runs. `make all` runs them on every cell, and so does any of their targets given `EVERY_CELL=1` (for example `make study EVERY_CELL=1`). The settings that the solver study chooses apply to every cell. Where compare reads a study that did not run on a cell, the findings name the cell as not in the study sample, and a cell of the sample without rows fails.

Which library is released at which corner is a committed decision in utdrip.toml, never computed on the fly. `make gates` fails when a released library's kit median is over 50%, when a left-out library's is within it, when a signoff configuration's `lib` list differs from the libraries released at its corner, when a corner set as having no shipped table has one in the kit or was graded, when a left-out corner or cell has no pending row or its row does not give the measured medians, and when an accuracy gate stands on the pending list. `make study` fails when utdrip.toml holds a solver setting looser than the one the study chooses on the cells it ran.

The method is described in doc/method.md and the review of the plan in doc/design_review.rst.
