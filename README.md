# utdrip

utdrip measures the state-dependent leakage of the lpflow cells of sky130_fd_sc_hd from their extracted transistor netlists in ngspice, grades the kit's shipped Liberty against those figures, and writes a leakage Liberty of its own that OpenSTA and Yosys read. Every figure in a written file comes from the project's own ngspice runs.

This release characterises all thirty-four cells of the lpflow section. The six cells of the specification (clkinvkapwr_2, isobufsrc_4, inputiso1p_1, isobufsrckapwr_16, the isolation latch inputisolatch_1 and the level shifter lsbuf_lh_isowell_tap_1) are characterised at six corners. Four families, the rest of the lpflow section, are characterised at tt, ss and ff: the level shifters (lsbuf_lh_hl_isowell_tap_1, _2 and _4 on VPWRIN, lsbuf_lh_isowell_tap_2, _4 and lsbuf_lh_isowell_4 on LOWLVPWR), the isolation cells (isobufsrc_1, _2, _8 and _16, inputiso0p_1, and inputiso0n_1 and inputiso1n_1, which isolate on SLEEP_B low) the KAPWR clock cells (clkinvkapwr_1, _4, _8 and _16 and clkbufkapwr_1, _2, _4, _8 and _16) and the cells with no logic (decapkapwr_3, _4, _6, _8 and _12 and bleeder_1). What is left out stands in signoff/pending with its measured reason.

Each corner writes two libraries, each graded against the kit and released on its own kit median (the median of abs(e) over its graded cell-states, at most 50%): the named library of the six cells (utdrip_lpflow_CORNER.lib) and the section library of the rest of the lpflow section (utdrip_lpflow_section_CORNER.lib). A cell belongs to one of them by name in utdrip.toml. The kit medians come from `make compare` of 2026-12-20 (reports/findings_CORNER.md).

| corner | models | VDD (V) | temperature (C) | named: kit median | section: kit median | written libraries |
| --- | --- | ---: | ---: | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 | 25 | 74.1%, left out | 66.4%, left out | none |
| ss_n40C_1v60 | ss | 1.60 | -40 | 36.6% | 97.7%, left out | utdrip_lpflow_ss_n40C_1v60.lib |
| ff_100C_1v95 | ff | 1.95 | 100 | 94.4%, left out | 93.7%, left out | none |
| tt_150C_1v80 | tt | 1.80 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_tt_150C_1v80.lib, model extrapolation |
| ss_150C_1v60 | ss | 1.60 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_ss_150C_1v60.lib, model extrapolation |
| ff_150C_1v95 | ff | 1.95 | 150 | none, the kit ships no table | not characterised | utdrip_lpflow_ff_150C_1v95.lib, model extrapolation |

The level shifters book the current of their input stage and its well to their input supply (VPWRIN or LOWLVPWR). VPWRIN is a primary_power pin, so OpenSTA keeps its groups, and the proof holds report_power on the unmodified library to the instance bound for every cell whose supplies are all primary_power. Each lsbuf_lh_hl_isowell_tap cell has the devices and wiring of the lsbuf_lh_isowell_tap cell of its size and the same figures, as the kit's equal tables say. lsbuf_lh_isowell_4 is extracted with its two VGND rails joined, because the kit's SPICE leaves its lower rail floating (doc/method.md, section Level shifters).

At ss_n40C_1v60 inputiso0n_1 and inputiso0p_1 are left out by name as well: in A=0 SLEEP_B=0 of one and A=0 of the other an inner node of the NAND stack sits behind an off device and takes its level from a few 1e-18 A at -40 C, and their observations of the VPWR pin disagree or do not converge, so those states fail their screen (doc/method.md, section Isolation cells). The findings give each state's leakage against drive strength for isobufsrc_1 to _16 and the shifters, ours beside the kit's.

Past 125 C the models are used beyond the range they are trusted at, so every figure at the 150 C corners is a model extrapolation. Their libraries say so in a library-level comment, and their findings, monitor and proof reports say so in the heading. They are signed off by signoff/lpflow-hot.toml, and CI runs it beside signoff/lpflow.toml.

The findings also test why the tt and ff tables miss (doc/method.md, section Kit disagreement study), over the states of the cells the temperature study sweeps. At ff 26 of those 28 states meet their shipped value only at a median of 154.2 C rather than 100 C, and every state taken there would give a kit median of 42.0%, so the ff tables read as made hotter than their name. At tt only 11 of 28 states meet theirs at any temperature (median 52.3 C), and one relabelling passes the search's rule: isobufsrc_4 with A inverted (0.046 against 0.493 decade). At ss three pass it: inputiso1p_1 with SLEEP inverted (0.249 against 0.997), isobufsrc_1 with A inverted (0.356 against 0.720) and inputiso0p_1 with A inverted (0.047 against 0.607). The medians with a relabelling or a crossing temperature are taken over the graded states of both libraries together. Two shipped states equal a single rail's share at tt: isobufsrckapwr_16 A=0 SLEEP=1 matches its VPWR share within 0.4%, the KAPWR share left out, and isobufsrc_2 A=1 SLEEP=0 its well current within 3.8%. The hdll ff tables read the same way: 8 of 12 twin states meet theirs at a median of 167.3 C, and there the hdll kit median would be 30.6%. These are findings only, and the kit medians and left-out corners stand as measured.

A temperature study sweeps every state of the three processes from -40 C to 175 C at its own supply (`make temperature`, reports/temperature.md). Only 2 of the 66 states fit a single activation energy over -40 to 125 C with R² of 0.99 or more, because GIDL and subthreshold current share most states. The 150 C figure is 0.98 to 1.35 times the extrapolation of a fit over 100 to 125 C, and no state's leakage falls as temperature rises. The kit's own 100 C tables miss the sweep by a median of 94.8% (tt), 99.8% (ss) and 94.4% (ff).

The hdll twins of the nine isolation cells run the same flow with utdrip-hdll.toml (`make hdll`, reports under reports/hdll): inputiso1p_1 and isobufsrc_4 in the hdll named library, and isobufsrc_1, _2, _8, _16, inputiso0n_1, inputiso0p_1 and inputiso1n_1 in the hdll section library. The other cells have no hdll twin. No hdll corner is released: the kit's tables miss our figures by a median of 85.4% (named) and 99.9% (section) at tt_025C_1v80 and 95.7% and 96.8% at ff_100C_1v95, and at ss_n40C_1v44 the kit ships no leakage state for any twin (cell_leakage_power 0), so that corner has no kit median. There isobufsrc_2, inputiso0n_1 and inputiso0p_1 are left out by name, each with a state that fails its screen. The twins leak 0.026 to 0.92 times their hd cells, whose p-channel devices are drawn at L 0.15 um where the hdll ones are at 0.18 um (reports/hdll/findings_CORNER.md, section Twins in the other library).

## Set-up

On a machine of the chip kind (ngspice 45, OpenSTA, Yosys, `signoff` and the sky130A PDK under $PDK_ROOT), from a clone:

```
make all     # venv, netlists, model files, device monitor, states, load check, low-supply study, plain study, pin capacitance, solver study, temperature study, kit grading, Liberty, library check, Yosys mapping, proof, gates, the hdll twins, signoff
make test    # the pytest suite
```

`bash .ci/run` does both from a clean tree and prints the stage times and signoff/pending.

## Sign-off

The project is signed off with `signoff`, a tool it needs and does not contain (`signoff help models`). `make signoff` runs `signoff run` on signoff/lpflow.toml, signoff/lpflow-hot.toml and signoff/lpflow-hdll.toml, which re-simulate the written libraries against the same extracted netlists. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

signoff/lpflow.limits.toml, signoff/lpflow-hot.limits.toml and signoff/lpflow-hdll.limits.toml are the locked part of the specification and must equal the shared lock; `signoff lock` compares them.

## Flow

| target | reads | writes |
| --- | --- | --- |
| netlists | kit GDS through `signoff extract`, kit SPICE | build/extracted, build/netlists, build/plain/netlists |
| models | kit model library, build/netlists | build/models/CORNER.spice (generated FET-only load, never committed) |
| monitor | build/netlists, kit model library | build/monitor/CORNER.csv, reports/monitor_CORNER.md, reports/plots/monitor_CORNER.png; fails on a sweep that does not fit and stands in no pending row |
| states | build/netlists, build/models | build/states/CORNER.csv, CORNER_observations.csv |
| loadcheck | build/netlists, kit model library | reports/model_load.md; fails when the generated load moves a printed value by more than 1e-9 |
| lowsupply | build/netlists, build/models | build/lowsupply/tt_025C_1v80.csv, shown in the tt findings (a study, never written to Liberty) |
| plain | build/plain/netlists | build/plain/states/CORNER.csv at the corners with a shipped table (a study, never written to Liberty) |
| capacitance | build/netlists | build/capacitance/CORNER.csv |
| study | build/netlists | reports/tolerance.md |
| temperature | build/netlists, build/models, build/states, kit Liberty at 100 C | reports/temperature.md, reports/plots/temperature_CELL.png, build/temperature/steps.csv (a study, never written to Liberty); fails when the sweep misses the states stage at a compared corner |
| compare | build/states, build/plain/states, build/monitor, kit Liberty | reports/findings_CORNER.md, reports/plots/*.png, build/compare/CORNER.json |
| lib | build/states, build/capacitance, utdrip.toml | build/char/CORNER/CELL.lib, build/lib/CORNER/utdrip_lpflow_CORNER.lib and utdrip_lpflow_section_CORNER.lib (each where released) |
| libcheck | build/char, build/lib | nothing; fails when a cell's least or greatest state or cell_leakage_power disagrees with its groups, or a group is negative |
| mapcheck | build/lib, yosys/iso_wrap.v | build/map/CORNER; fails unless Yosys maps the wrapper onto the libraries of the corner, read together (onto its characterisation library where they lack a gate the wrapper needs, which the line names), and OpenSTA reads it back silently |
| proof | build/char, build/extracted, proof/, sta/proof.tcl | reports/proof_CORNER.md, build/proof/CORNER; fails on a missed bound |
| gates | build/compare, build/lib, signoff/pending, signoff/*.toml, utdrip.toml | nothing; fails on a missed gate |
| hdll | the same stages with utdrip-hdll.toml | build/hdll, reports/hdll |
| signoff | build/lib, build/extracted, build/hdll | build/signoff/NAME/report.json for lpflow, lpflow-hot and lpflow-hdll |

The studies (loadcheck, lowsupply, plain, study, temperature and their hdll runs) take only the cells listed under `[sample]` in the configuration, which is what CI runs. `make all` runs them on every cell, and so does any of their targets given `EVERY_CELL=1` (for example `make study EVERY_CELL=1`). The settings that the solver study chooses apply to every cell. Where compare reads a study that did not run on a cell, the findings name the cell as not in the study sample, and a cell of the sample without rows fails.

Which library is released at which corner is a committed decision in utdrip.toml, never computed on the fly. `make gates` fails when a released library's kit median is over 50%, when a left-out library's is within it, when a signoff configuration's `lib` list differs from the libraries released at its corner, when a corner set as having no shipped table has one in the kit or was graded, when a left-out corner or cell has no pending row or its row does not give the measured medians, and when an accuracy gate stands on the pending list. `make study` fails when utdrip.toml holds solver settings other than the ones the study chooses.

The section library was released at tt at 44.3% until the KAPWR clock cells joined it; their 18 states miss the kit by a median of 90.6% there, which took the library's kit median to 58.0%, and with the cells with no logic it is 66.4%, so no library is written at tt_025C_1v80. No cell is left out to keep a median under the limit.

The decaps have no DC path in the models: every terminal sits on a rail, and gate tunnelling is off in the kit's FET models. Their one state is written as 0 W on each supply pin with no `when`, and graded at -100% against the cell_leakage_power the kit ships for them (3.24 pW at tt, 1.08 nW per 1000 sites of decapkapwr_3). With SHORT high the bleeder's five n-channel devices conduct from VPWR to VGND by design: 94.6 uW at tt, 37.8 uW at ss and 157 uW at ff against the kit's 101.9, 120.3 and 178.7 uW, marked in the findings as a designed current, not leakage. The kit's cell_leakage_power for the bleeder is the mean of its two states at every corner (reports/findings_CORNER.md, section Cells with no logic).

clkinvkapwr_2 and the nine KAPWR clock cells book all their leakage to KAPWR, a backup_power pin: every p-channel device of theirs sits on KAPWR, and VPWR reaches no device (the findings' section KAPWR and VPWR gives the devices on each pin and the measured shares). OpenSTA 3.1.0 drops leakage groups on such pins, so report_power on the written libraries gives each of them its cell_leakage_power in every state. At ss that is 0.6156 pW against 5.7e-06 pW and 1.231 pW measured, and isobufsrckapwr_16 keeps only its VPWR share, 6% to 20% of each state (`make proof`, section What report_power leaves out of reports/proof_ss_n40C_1v60.md). The proof holds the written figures through one rail view per supply pin, which OpenSTA reads as primary_power, against a separate ngspice reference that shares no code with the states decks (doc/method.md, section Proof).

The method is described in doc/method.md and the review of the plan in doc/design_review.rst.
