# Leakage measurement

We measure each input state of a cell in one ngspice session per cell and corner. The session loads the corner's models once (the FET-only file of section Model load below), instantiates the netlist that `signoff extract` wrote from the kit layout, and drives every pg pin and input from its own DC source. Every transistor's [id], [ibd], [ibs], [igidl], [igisl], [isub], [vgs], [vth] and [vds] are saved with the pin currents and node voltages. ngspice refuses a `save` line of more than about a thousand names (the six-cell resolution deck has 1,071), so the names are saved a hundred to a line. Each run has its own folder under build/run and one ngspice thread. ngspice runs with no compatibility mode: ngbehavior is unset and no .spiceinit is read (ngspice looks in the run folder and in HOME), so every run log prints "No compatibility mode selected". The PDK's start-up file (libs.tech/ngspice/spinit) sets ngbehavior=hsa, and in that mode a device exactly on a width bin boundary, such as pfet_01v8_hvt at W 1.00 um (the pull-up of clkinvkapwr_2), takes the other bin. The written figures hold for the first mode.

## Sources and reference node

Node 0 sits at the supply level. The supplies and VPB are at 0 V, VGND and VNB at -VDD, and an input is at 0 V for a 1 and at -VDD for a 0. Only the reference moves, so every device sees the biases of the corner.

We do this because sky130's FET models use the BSIM4 body network (rbodymod = 1, 50 ohm per branch). With node 0 at ground, a source at VDD computes its branch current across those resistors from node voltages near VDD, and the result carries roundoff in steps of about 2e-17 A per device. In isobufsrc_4 at ss that was 5e-16 A on I(VPB), 0.2% of the state, enough to fail the booking check on roundoff alone. With node 0 at the supply the same check closes within 4e-24 A. The VGND and VNB currents now carry the roundoff instead, so they are not used for any figure.

## Corners

The kit ships sky130_fd_sc_hd Liberty at 16 corners, and both libraries are characterised at each of them. A corner is named as the kit names it, and its process, temperature and supply are read from the name (ss_n40C_1v28 is the ss models at -40 C and 1.28 V). The loader refuses a name of another form, a `models`, `temp` or `vdd` key that disagrees with the name, and a corner set as shipped whose Liberty the kit does not have. The two ccsnoise files repeat ss_n40C_1v60 and ff_n40C_1v95 with the same leakage groups and are not graded twice.

| process | temperature (C) | VDD (V) | kit table |
| --- | ---: | --- | --- |
| tt | 25, 100 | 1.80 | shipped |
| ss | -40 | 1.28, 1.35, 1.40, 1.44, 1.60, 1.76 | shipped |
| ss | 100 | 1.40, 1.60 | shipped |
| ff | -40 | 1.56, 1.65, 1.76, 1.95 | shipped |
| ff | 100 | 1.65, 1.95 | shipped |
| tt, ss, ff | 150 | 1.80, 1.60, 1.95 | none |

Every corner goes through the same stages: monitor, states with the resolution run, capacitance, booking, writer, library check, Yosys mapping and proof. Every supply and well pin is held at the corner's VDD, as its voltage_map does. The 150 C corners take the three processes of the first three corners past 125 C, the highest temperature the models are trusted at, so every figure there is a model extrapolation. The configuration derives that from the temperature, and the library header (a `comment` attribute), the findings, the monitor and the proof reports say so. The 150 C corners characterise the six named cells alone.

The studies keep corners of their own. gmin is studied at the six corners built first and at ss_n40C_1v28, the corner of least current, and the tolerances at ss_n40C_1v60 and ss_n40C_1v28 ([solver] in utdrip.toml). The other corners hold the gmin that the study chooses everywhere it runs (1e-18 S). Convergence is judged at every corner by the states' screen, and the run at ten times gmin marks every share that gmin moves. The plain netlist study stays at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95, the low-supply study at tt_025C_1v80, and the temperature study sweeps the processes of those three at their supplies. A crossing temperature is therefore read only at the six corners that share a process and supply with a sweep (tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95), and the findings of the others say that no sweep runs at their supply.

A corner whose kit ships no table is set `shipped = false` in utdrip.toml. It has no kit median, its findings say so in one line, and the plain netlist study, which exists to be graded, is not run there. Such a corner is released on its own measurements, because no kit median can hold it back. `make gates` fails when the kit has a table at a corner set as having none, when the findings of such a corner were graded, and when one stands as left out.

reports/corners.md gives the kit median of each library at each corner with its decision and the run that made it, and a plot of each library's median against temperature and supply (reports/plots/corners.png). `make compare` writes both after the last corner.

## Written libraries

Each corner writes two libraries. The named library holds the six cells of the specification, whose kit median the specification gates. The section library holds the other 28 cells of the lpflow section, which are our addition. A cell belongs to one library by name in [libraries] of utdrip.toml, fixed before the cell is measured, and never moves because of its error.

| library | hd cells | hdll twins | written file |
| --- | --- | --- | --- |
| named | the six cells | inputiso1p_1 and isobufsrc_4 | build/lib/CORNER/utdrip_lpflow_CORNER.lib (hdll: utdrip_lpflow_hdll_CORNER.lib) |
| section | the other 28 | the other seven twins | build/lib/CORNER/utdrip_lpflow_section_CORNER.lib (hdll: utdrip_lpflow_hdll_section_CORNER.lib) |

The loader refuses a cell listed in both libraries, a configured cell in neither, and a library with no cell listed. Each corner carries a `release` table with one entry per library characterised there, and each entry says whether that library is released. A library left out needs a reason. The 150 C corners characterise the named library alone and have a proof netlist and vectors of their own (proof/hot_cells.v and proof/hot_vectors.csv). A library with no cell built yet is not written, and the loader refuses to release it.

The comparator grades every characterised cell as before and then takes the kit median of each library over every graded cell-state of the cells it keeps at the corner, with each cell's own median beside it (section Kit median per library of the findings). A cell that the corner leaves out by name is graded and listed, but stays out of its library's median, so the library is judged on the cells it would hold. Only a positive kit figure is graded. A state whose shipped groups add up to 0 is listed as ungraded with that figure, and a library with no positive figure at a corner has no kit median. The histograms and P-P plots stay one per corner and mark the libraries apart (hatched bars and other markers for the section).

Every supply pin is written primary_power. The kit declares KAPWR backup_power, but OpenSTA 3.1.0 counts only the leakage_power groups related to a primary_power pin, and falls back to cell_leakage_power where none holds, so on the kit's pin type report_power drops every KAPWR share and gives each KAPWR clock cell the mean of its states in every state. The configuration keeps the kit's pin types, from which the supply booking finding tells a cell's primary supply from the others (section Supply booking finding), and the writer alone maps backup_power to primary_power. Each share stays on its own pin through related_pg_pin, and always_on, the always_on pins and the power_down_function on KAPWR are written as the kit has them. A tool that needs KAPWR as a backup supply for power intent takes the pin types from the kit's library.

`make lib` deletes the written libraries of the last run, writes a characterisation file for every cell characterised at each corner, and merges each released library's cells under its own header and library name. OpenSTA reads the two libraries of a corner together without a message, because their names differ and their headers are the same.

Each library names the signoff configuration that judges it in [libraries] of utdrip.toml: lpflow.toml the named library and lpflow-section.toml the section, each with its own locked list of cells, while the 150 C corners keep lpflow-hot.toml and both hdll libraries share lpflow-hdll.toml. `make gates` holds each decision to the medians, per library and corner, and groups the libraries of a corner by the configuration that judges them:

| at a shipped corner | gate | row in signoff/pending |
| --- | --- | --- |
| a library released | its kit median at most 50% | each cell of its configuration's locked list that is not written there (left out by name), as NAME:liberty:CELL/CORNER/present |
| every library of a configuration left out | each kit median over 50%, or none | NAME:liberty:CORNER/present, giving the median of each library that has one, and no cell row |
| a library left out beside a released one of the same configuration (hdll) | as above | each built cell of the left-out library, as NAME:liberty:CELL/CORNER/present with the library's median and the cell's own |

A configuration whose library is released at no corner makes signoff stop its per-corner checks with 'no [[corner]] has a lib'. Its logic, liberty, arcs and reference rows start with 'tool:', and `make libcheck`, `make mapcheck` and `make proof` stand in on the characterisation library of every corner (lpflow-section and lpflow-hdll today). The gates also hold the `lib` list of each [[corner]] of each configuration to the files of its libraries released there, by name. A glob, a missing file, a file of a library not released and a released library not listed all fail.

## hdll twins

Of the six cells, only inputiso1p_1 and isobufsrc_4 have a twin in sky130_fd_sc_hdll (sky130_fd_sc_hdll__inputiso1p_1 and sky130_fd_sc_hdll__isobufsrc_4). The other four have no macro in the hdll LEF, which the findings check. The isolation family adds the seven twins of the section (isobufsrc_1, _2, _8, _16, inputiso0n_1, inputiso0p_1 and inputiso1n_1), which make the hdll section library. The twins run every stage of the flow but the load check and the low-supply and plain studies, with a configuration, build folder and reports of their own:

| | hd cells | hdll twins |
| --- | --- | --- |
| configuration | utdrip.toml | utdrip-hdll.toml |
| build and reports | build/, reports/ | build/hdll/, reports/hdll/ |
| extraction | `signoff extract` with signoff/lpflow.toml (kit sky130hd) | the same with signoff/lpflow-hdll.toml (kit sky130hdll) |
| corners | the six above | tt_025C_1v80, ss_n40C_1v44 (1.44 V, -40 C) and ff_100C_1v95 |
| shipped tables | libs.ref/sky130_fd_sc_hd/lib/*.lib | sky130_fd_sc_hdll/nldm/*.lib.gz, read through gzip |
| written libraries | utdrip_lpflow_CORNER.lib, utdrip_lpflow_section_CORNER.lib | utdrip_lpflow_hdll_CORNER.lib, utdrip_lpflow_hdll_section_CORNER.lib |
| proof | proof/lpflow_cells.v, proof/vectors.csv | proof/hdll_cells.v, proof/hdll_vectors.csv |
| Yosys wrapper | yosys/iso_wrap.v | yosys/iso_wrap_hdll.v |

`make hdll` sets UTDRIP_CONFIG, UTDRIP_BUILD and UTDRIP_REPORTS and runs the stages, and `make hdll-STAGE` runs one. ss_n40C_1v44 takes its solver settings from a study of its own, which chose gmin 1e-18 S there and ran the tolerance study at that corner (reports/hdll/tolerance.md). The twins' p-channel devices are pfet_01v8_hvt at L 0.18 um, and the monitor covers them and pfet_01v8 at that length at every hdll corner.

A shipped corner where the kit has no leakage_power group for a cell lists the cell's states as ungraded with that reason. At ss_n40C_1v44 the kit ships no group and a cell_leakage_power of 0 for all nine twins, so no cell-state can be graded, neither library has a kit median, and the corner stands left out on that reason. A library has no kit median where the kit ships no positive figure for any of its cells, whatever our own states did there. The Cell leakage table of the findings counts each cell's shipped groups, so what the kit ships is read at every corner. A damaged .lib.gz fails the comparator with the file named.

The findings at tt_025C_1v80 and ff_100C_1v95, the corners both kits ship, set each twin beside its hd cell state by state, both from our own extractions, so a difference is a layout difference. The leaking device of each state is named in both, and where the two figures differ by more than a factor of 2 the last column says what sets the two leaking devices apart (model, W or L), or that they are the same model and size.

None of the hdll twins is an inverter or a buffer, so ABC can't map onto them (section Mapping with Yosys), and they are mapped through Yosys's own gates.

## Observations

| observation | set-up |
| --- | --- |
| op | plain operating point |
| settle_low | every free node (outputs and inner nets) held at the low rail through a 1 kohm switch, then released by a DC sweep of the switch control in 16 steps, the last point being the free circuit |
| settle_high | the same, held at the high rail |
| op_gmin | operating point with `noopiter`, which sends ngspice straight to gmin stepping |
| op_src | operating point with `noopiter` and `gminsteps=0`, so source stepping always runs |

The settles start from a held level and reach the free operating point by continuation. A transient with the project's tolerances stopped with "timestep too small" at the release in our trial runs, and we found no way to start ngspice's `op` from a transient's end point within one session, so the continuation takes the place of the plan's transient. The stepped observations run last, after `noopiter` and then `gminsteps=0` are set for the rest of the session.

An observation is rejected when its log block reports a convergence failure (gmin or source stepping failed, the transient-op fallback, timestep too small, iteration limit, singular matrix, an error), when a value is missing or unreadable, when an output sits more than 10% of VDD from its level, or when the well split below does not close. ngspice 45 falls back to a transient op after failed stepping and prints currents that can be far off (tests/fixtures/gmin_fail.log), so a block with any such message is never used. ngspice's fallbacks form a chain, dynamic gmin stepping, then true gmin stepping, then source stepping. A link that fails is forgiven only when a later link of the same chain prints that it completed, because that point is converged at the configured gmin. The hdll isobufsrc_1 with A=0 and SLEEP=1 at ss_n40C_1v44 reaches its point that way at ten times gmin. A failed source stepping ends the chain, and nothing after it forgives it. A block that is missing, cut short or repeated in the log is an error that stops the stage, not a rejected observation. Every session holds its run folder alone, and a second job given the same folder fails.

The accepted observations are screened around their median on every power pin (VPWR, KAPWR, LOWLVPWR, VPB): each is kept when it lies within 2% of the median or 1e-21 A. The state's figures are the medians of what is kept, and a state with fewer than three fails. A cell with a failed state at a corner is not written there. It is named in the corner's `left_out` with its reason, which keeps it out of the combined characterisation library and the proof at that corner, and it stands in signoff/pending by name (section Isolation cells).

## Gmin stepping

`option noopiter` makes ngspice 45 skip the plain Newton iteration of an operating point and start dynamic gmin stepping at once. The stepping ends with a solve at the configured gmin, so op_gmin is read at the same gmin as every other observation, and in isobufsrc_4 at ss its supply and well currents lie within 4e-6 of those of op. We measured this in the isobufsrc_4 states deck at ss_n40C_1v60 (build/run/states/ss_n40C_1v60__lpflow_isobufsrc_4__states__1e-18/states.sp), run of 2026-12-20, as built and with its `option noopiter` line removed. The iterations of a block are the difference of `rusage totiter` printed at its two ends in a copy of the deck. That run used reltol 1e-3 and ngspice's default iteration limits, the settings before section Solver settings tightened them.

| state | op | op_gmin with noopiter | op_gmin without |
| --- | ---: | ---: | ---: |
| A=0 SLEEP=0 | 8 | 45 | 8 |
| A=0 SLEEP=1 | 31 | 48 | 31 |
| A=1 SLEEP=0 | 13 | 48 | 13 |
| A=1 SLEEP=1 | 26 | 78 | 26 |

With the option every op_gmin block logs "Note: Starting dynamic gmin stepping" and "Note: Dynamic gmin stepping completed", and without it no block does. A two-transistor deck gave the same with `.option noopiter` in the netlist and with `option noopiter` in the control block (8 iterations plain, 43 with either). In the `make states` run of 2026-12-20 every op_gmin block of the five cells without a stored level logged completed gmin stepping at all six corners. The states stage rejects an op_gmin operating point whose block shows no completed gmin stepping, and tests/test_gmin_stepping.py runs the isobufsrc_4 deck and fails on such a block.

A release sweep is not forced. ngspice solves each point of a dc sweep by Newton iteration and steps gmin or sources only at a point where that fails, so noopiter and `gminsteps=0` do not reach it. The six op_gmin blocks of the inputisolatch_1 deck at ss took 109, 90, 135, 101, 72 and 79 iterations with and without the option and logged no stepping, and at all six corners op_gmin printed exactly the values of op_src. We tried these ways to step the release and kept none:

- An `op` of the held circuit ahead of the sweep steps gmin, but the sweep solves its first point afresh from the junction guesses, in as many iterations as without the `op` (33 to 60 in five of the six states), so the read point does not come from the stepped solution.
- Shunt conductances stepped down by the sweep itself (behavioural current sources on every free node, zero in every other observation) moved VPWR in the latch's other observations at ss by up to 2.6%, because any added element moves its floating inner nodes.
- The plan's way was tried on ngspice 45 at all six corners: an `op` of the held circuit under noopiter, every free node then held at that solution through its start switch (`let` and `alter Vstart dc=$&...` in the control block), and all of them released by the sweep. The held op of op_gmin stepped gmin (dynamic, or true gmin stepping where dynamic failed) in every state at every corner, and the release from it failed in four blocks at tt, tt_150C_1v80 and ss_150C_1v60. At ss the hold state D=0 SLEEP_B=0 Q=1 failed: its dynamic stepping failed before true gmin stepping completed, and two points of the release from that solution failed and lost Q. op_src needs Vhold raised, because source stepping scales Vhold and opens the hold switches at low source factors. With Vhold at 1000 V Gillespie's stepping completed at ff and at the 150 C corners, but it failed in all six states at ss and in two at tt. Fixed-count stepping (`gminsteps=15`, `srcsteps=16`) failed more often, at ss in op_gmin of D=0 SLEEP_B=0 Q=1 and in every op_src. At ss that state would then keep only its two settles and fail, so the change was not kept.
- A seeded release. The held circuit (storage nodes and Q held, every other node free) is solved by an `op` under noopiter, or under `gminsteps=0` with Vhold at 1000 V for op_src. Every other free node is then set to that result through its start switch, and the sweep releases those nodes at Vhold 0.5625 and the stored levels at 0.375, as op does. The seed switches had a model of their own at 1 Mohm, so that no element was added. At 1 kohm the branch current of a start source holding a node between the rails never met abstol (1e-19 A), and the first point failed in every fallback. Behavioural seed sources, zero in every other observation, moved op of D=0 SLEEP_B=0 Q=0 at ss by 4.1% and lost the held-low settle of D=1 SLEEP_B=0 Q=0 there.

We ran the seeded release on the latch deck of the current build at all six corners. Every accepted op_gmin and op_src block logged completed gmin or source stepping, and the figures of every state that passed moved by at most 2e-5 %.

| corner | op_gmin accepted | op_src accepted | states that fail the screen |
| --- | ---: | ---: | --- |
| tt_025C_1v80 | 6 of 6 | 4 of 6 | none |
| ss_n40C_1v60 | 5 of 6 | 0 of 6 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 |
| ff_100C_1v95 | 6 of 6 | 6 of 6 | none |
| tt_150C_1v80 | 6 of 6 | 6 of 6 | none |
| ss_150C_1v60 | 6 of 6 | 6 of 6 | none |
| ff_150C_1v95 | 6 of 6 | 6 of 6 | none |

At ss Gillespie's stepping stalls at 0.9% to 1.3% of the supply. In D=0 SLEEP_B=1 Q=0 the floating node a_381_47 then moves by about 3 uV from one iteration to the next and never meets its tolerance. Raising the device gmin to 1e-15 S for the held op of op_src (and gshunt to 1e-12 S for that of op_gmin) let source stepping complete in all six states at ss. The shunts pull the floating nodes to the VPWR level and the release leaves them there, so op_gmin of D=0 SLEEP_B=0 Q=0 at ss read 5.03e-18 A on VPWR against 1.045e-17 A for op, and D=0 SLEEP_B=0 Q=1 failed its screen at tt as well.

The two ss states fail because their observations reach different solutions, which the copies hide today. In D=0 SLEEP_B=0 Q=0 VPWR reads 1.045e-17 A in op, 1.054e-17 A in the seeded op_gmin and 9.27e-18 A in both settles, so none of the four lies within 2% of their median. In D=0 SLEEP_B=0 Q=1 op is rejected as before. The held op of op_gmin reached its solution by true gmin stepping after dynamic stepping failed, and two points of its release fell back to stepping from scratch and lost Q. That leaves the two settles, which place a_381_47 at 0.39 V and 0.56 V. The seeded release was therefore not kept.

A release point that fails Newton iteration at itl2 goes through ngspice's fallbacks: plain iteration from the junction guesses at itl1, dynamic and then true gmin stepping, Gillespie source stepping and last a transient op, each restarting from scratch with the hold switches open. ngspice 45 runs the transient op by default and reports it as finished, so the sweep went on and failed again at every later point. A block with a transient op is always rejected, so a deck that releases a stored level now switches it off (`optran 1 1 1 0 0 0`) and the sweep stops at its first failed point. The other fallbacks stay on, because three accepted observations come from them (the op of D=0 SLEEP_B=0 Q=0 at ss, the held-low settles of D=1 SLEEP_B=0 Q=1 at ff_100C_1v95 and of D=1 SLEEP_B=1 Q=1 at ff_150C_1v95). This bounds a failed settle to one point's fallbacks but not to a configured count of steps. Without any fallback (gminsteps=0, srcsteps=0) four settles at ss failed that converge today, because the session's earlier analyses change where a release converges. In the `make states` run with the transient op off, every observation of every cell kept its accepted or rejected status at all six corners and every written figure was unchanged to all printed digits, hd and hdll alike. tests/test_gmin_stepping.py::test_failed_settle_stops_at_its_point checks the failed settle at tt in a real deck.

| corner | latch session before (s) | after (s) |
| --- | ---: | ---: |
| tt_025C_1v80 | 61.8 | 9.1 |
| ss_n40C_1v60 | 3.6 | 2.7 |
| ff_100C_1v95 | 8.5 | 6.3 |
| tt_150C_1v80 | 20.5 | 3.9 |
| ss_150C_1v60 | 4.1 | 3.3 |
| ff_150C_1v95 | 5.6 | 5.3 |

The times are the states stage's own figures for the session, before from a `make all` with six workers and after from `make states` with three, on a shared machine, so they are not a benchmark.

Note that at ss the latch's VPWR current is about 1e-17 A and moves by percent from one release path to another. At reltol 1e-3 the state D=0 SLEEP_B=1 Q=0 passed its screen on op, op_gmin and op_src, which printed the same 7.395e-18 A, while both settles lay 2.4% to 2.7% lower. At reltol 1e-4 the three print 7.352e-18 A and the settles lie 0.6% and 1.8% lower, so all five are kept, but the three copies still count as three observations. The row utdrip:states:lpflow_inputisolatch_1/stepped in signoff/pending keeps this open.

## Stored levels

inputisolatch_1 holds a level, so its states are D, SLEEP_B and the stored value named through Q, as the kit names them. With SLEEP_B = 1 the latch is transparent and can only hold Q = D, so D=0 SLEEP_B=1 Q=1 and D=1 SLEEP_B=1 Q=0 are dropped and six states are legal.

The storage nodes are found from the netlist. Nets joined through channels form a stage, a net that drives a gate links its stage to the stage of that device's channel, and the nets of a loop of stages that drive gates inside the loop are the storage nodes (a_476_47 and a_629_21). Each static CMOS stage inverts, so the number of stages from a storage node to Q gives its level. A latch whose netlist has no loop fails with the cell named.

| observation | set-up for the latch |
| --- | --- |
| op | storage nodes and Q held at the named level, every other node free, released in 16 steps |
| settle_low, settle_high | storage nodes and Q held at the named level, every other node held at the low or high rail, released together |
| op_gmin, op_src | as op; the sweep steps neither gmin nor sources (section Gmin stepping), so both repeat op, and a stepped held start fails D=0 SLEEP_B=0 Q=1 at ss |

An observation whose storage node or Q is more than 10% of VDD from the named level is rejected as a lost level. A node between two off devices can settle anywhere in a hold state, so the latch's other inner nodes are screened with the currents, each within 2% of its median or 10 mV. The findings give, for every latch state, how many converged observations kept the level. The session at ten times gmin holds the same nodes and releases them. Both sessions switch off the transient op, so a release that fails stops at its first failed point (section Gmin stepping).

## Level shifters

Seven level shifters are built. Each is a buffer from an input stage on its own supply to an output stage on VPWR.

| cell | input supply | level_shifter_type | note |
| --- | --- | --- | --- |
| lsbuf_lh_isowell_tap_1, _2, _4 | LOWLVPWR | LH | |
| lsbuf_lh_isowell_4 | LOWLVPWR | LH | has a VNB pin; double height, with two VGND rails |
| lsbuf_lh_hl_isowell_tap_1, _2, _4 | VPWRIN | HL_LH | the netlist of lsbuf_lh_isowell_tap_N with the input supply named VPWRIN |

The n-channel bodies of the tap cells tie to VGND, so they have no VNB pin, and the input pfet sits in a well of its own on the input supply while the output stages sit in VPB on VPWR. Both are read from the netlist: a cell may go without a well pin when every body of that polarity sits on a rail, and only the devices whose body is VPB share the VPB current, so the input pfet's well current is drawn from the input supply and booked there. VPWRIN is a supply pin like LOWLVPWR, and its share is written with related_pg_pin VPWRIN. VPWRIN is primary_power in the kit and in our libraries, so OpenSTA counts its groups (section Proof).

A 1 on an input is driven at the level of that input's own supply (`pin_power`, LOWLVPWR or VPWRIN for A), which on the kit's voltage map equals VPWR at every corner. The states are measured at those levels and written with is_level_shifter, level_shifter_type, level_shifter_data_pin and input_signal_level from the configuration.

lsbuf_lh_isowell_4 is a double-height cell whose two VGND rails are joined only by the block's grid. `signoff extract` stops on it with the VGND port open, and the kit's SPICE names the lower rail a_424_82#, a net that reaches no port. We extract it with `joined = ["VGND"]` in its [[cell]] entry of signoff/lpflow.toml, matched against a schematic of our own in which that net is VGND (schematics/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.spice, written by schematics/join_vgnd.py from the kit's SPICE). Its figures equal those of lsbuf_lh_isowell_tap_4, whose devices it has. The findings list, for every cell, the nets of the kit's SPICE that the extracted layout does not have (section Kit netlists against the layout), and only a_424_82# of this cell is there.

The kit ships the same leakage for lsbuf_lh_hl_isowell_tap_N as for lsbuf_lh_isowell_tap_N. The findings set each HL_LH cell beside its LH cell, with the extracted netlists compared after VPWRIN is renamed LOWLVPWR (devices, sizes, areas and wiring capacitance) and the figures compared state by state, the VPWRIN share against the LOWLVPWR share. They count as equal when they differ by no more than the solver's reltol.

The low-supply study (`make lowsupply`) measures both states at tt with LOWLVPWR at 1.2, 1.4 and 1.6 V and every other supply at 1.8 V, A high driven at the LOWLVPWR level. Power is taken at each pin's own level. The tt findings give the points beside the graded states, and a point that fails its screen is listed with its reason. The study is never written to the library.

## Isolation cells

Nine isolation cells are built in hd, the two of the named library and the seven of the section's isolation family, and nine hdll twins of them.

| cell | function | isolates on | library |
| --- | --- | --- | --- |
| isobufsrc_4, inputiso1p_1 | X = A&!SLEEP, X = A\|SLEEP | SLEEP high | named |
| isobufsrc_1, _2, _8, _16 | X = A&!SLEEP | SLEEP high | section |
| inputiso0p_1 | X = A&!SLEEP | SLEEP high | section |
| inputiso0n_1 | X = A&SLEEP_B | SLEEP_B low | section |
| inputiso1n_1 | X = A\|!SLEEP_B | SLEEP_B low | section |

Each is written with is_isolation_cell, isolation_cell_enable_pin on SLEEP or SLEEP_B and isolation_cell_data_pin on A, all from the configuration. The proof netlists hold one instance of each, and the vectors walk each state at least once.

The findings give each state's leakage at every drive strength of a family, ours and shipped, as a ratio to the weakest drive built (section Drive strength). A family is every cell whose name ends in _N for two or more N, so the table also holds the level shifters. A figure that falls as the drive grows is named under the table, with its two drives, and the largest departure of our ratio from the kit's is given in decades.

At ss_n40C_1v60 two cells of the family are left out by name, and at ss_n40C_1v44 three twins:

| corner | cell | state that fails its screen |
| --- | --- | --- |
| ss_n40C_1v60 | inputiso0n_1 | A=0 SLEEP_B=0: only the two settles converge |
| ss_n40C_1v60 | inputiso0p_1 | A=0 SLEEP=0: op and op_gmin stop 15% from the two settles; A=0 SLEEP=1: only the two settles converge |
| ss_n40C_1v44 | isobufsrc_2 (hdll) | A=0 SLEEP=0: only the two settles converge |
| ss_n40C_1v44 | inputiso0n_1 (hdll) | A=0 SLEEP_B=0: only the two settles converge |
| ss_n40C_1v44 | inputiso0p_1 (hdll) | A=0 SLEEP=1: one settle converges |

In each, an inner node of a stack sits behind an off device, and at -40 C the currents that set its level are a few 1e-18 A, the size of the gmin currents of its junctions. VPWR itself carries that much, beside 7 fA to 0.85 pA in the well, so the booked VPWR share moves by 1e-3 of itself or less between observations, while the VPWR pin current misses the screen's 2%. In inputiso0p_1 with A=0 and SLEEP=1 the node between the two off n-channel devices of the NAND stack stopped at -1.6357 and -1.6444 V from two starts at abstol 1e-19 (VPWR 2.81e-18 and 3.49e-18 A, node 0 at VPWR), and at one point, 3.473e-18 A, from every start at abstol 1e-21. Which observations converge also changes with the Newton limit: with itl1 at 2000, 5000 and 10000 these states failed, at 20000 all passed, and at 50000 one failed again. The screen is held on every pin as it stands, so the states fail and the cells stand in signoff/pending with their observations. The section library is left out at ss_n40C_1v60 on its kit median in any case, and no hdll state can be graded at ss_n40C_1v44.

## KAPWR clock cells

The always-on clock cells keep a gated block's clock tree running from KAPWR. Ten are built, clkinvkapwr_2 of the named library and the nine of the section's KAPWR family.

| cell | function | devices with a channel on KAPWR | on VPWR | library |
| --- | --- | --- | --- | --- |
| clkinvkapwr_1 | Y = !A | 2 × pfet_01v8_hvt 0.84/0.15 | none | section |
| clkinvkapwr_2 | Y = !A | 3 × pfet_01v8_hvt 1/0.15 | none | named |
| clkinvkapwr_4, _8, _16 | Y = !A | 6, 12, 24 × pfet_01v8_hvt 1/0.15 | none | section |
| clkbufkapwr_1 | X = A, two stages | 2 × pfet_01v8_hvt 0.79/0.15 | none | section |
| clkbufkapwr_2, _4, _8, _16 | X = A, two stages | 3, 5, 10, 20 × pfet_01v8_hvt 1/0.15 | none | section |

Each is configured as clkinvkapwr_2, as the kit declares it: always_on, KAPWR a backup_power pin (written primary_power, section Written libraries) with VPB as its bias pin, VPWR the primary_power pin, the signal pins on KAPWR and power_down_function !KAPWR+VGND on the output. The table comes from the extracted netlists. Every p-channel device of the ten cells has its channel on KAPWR and its body in VPB, and VPWR meets only wiring capacitance. So every state books its leakage, its well current included, to KAPWR, and the VPWR share is 0 in every state at every corner. The findings give the same table at each corner with the least and greatest measured share of each pin (section KAPWR and VPWR), and name a pin that reaches no device yet carries a share. isobufsrckapwr_16 is the one KAPWR cell with devices on both pins.

Their groups are related to KAPWR, which the written libraries declare primary_power, so report_power counts them and gives each state its own figure. Were KAPWR backup_power, OpenSTA would count no group of these cells and give each its cell_leakage_power, the mean of its two states, in both.

clkbufkapwr_1 has the same figure in both states at every corner (2.750 pW at tt). Each of its two stages is one pfet_01v8_hvt 0.79/0.15 over one nfet_01v8 0.52/0.15, so either input level leaves one device of each kind off at full bias. The kit ships equal figures too (1.181 pW at tt). At ss the inverters with A=0 leak through their off n-channel devices alone, a few 1e-18 A, and their KAPWR share is a gmin upper bound with its zero-gmin figure beside it in the findings.

The findings give the drive-strength table of both families (section Drive strength) and the largest departure of each family from the kit's scaling. Our figures grow with the number of output fingers: the inverters with A=0 read 1.98, 3.96, 7.92 and 15.9 times _1 at tt, where the kit's read 2.71 to 42.4.

## Cells with no logic

The last family of the section has no output. The decaps have no signal pin at all, and the bleeder has one input, SHORT.

| cell | pins | states | devices |
| --- | --- | --- | --- |
| decapkapwr_3, _4, _6, _8, _12 | KAPWR, VPWR, VPB, VGND, VNB | one, `always` | one pfet_01v8_hvt W 0.87 um with drain, source and body on KAPWR and VPB and its gate on VGND, one nfet_01v8 W 0.55 um the other way round; L 0.59, 1.05, 1.97, 2.89 and 4.73 um |
| bleeder_1 | SHORT, VPWR, VPB, VGND, VNB | SHORT=0 and SHORT=1 | five special_nfet_01v8 W 0.36/0.15 um in series from VPWR to VGND, every gate on SHORT |

A cell with no input has one state. Its label is `always`, its when is the constant 1, and Liberty writes it with one leakage_power group per supply pin and no `when`, and no leakage_state_least or greatest. `make libcheck` holds such a cell to the sum of its groups, refuses a group with no when in a cell that has an input, and refuses a cell that mixes groups with and without one. The proof reads the state as walked in every vector, and its views write the zero groups of such a cell with no when. A cell with no free node has no node-move check. Its zero-gmin figure needs none, because no node can move. A cell with no input has no pin capacitance to measure, so the capacitance stage runs no deck for it.

Every terminal of a decap sits on a rail, so each junction is at zero bias. Gate tunnelling is off in every FET model card of the kit's model library (igcmod = igbmod = 0), so the models give a decap no DC path. Its KAPWR pin reads roundoff of either sign, between 7e-289 and 9e-183 A in magnitude at tt (`make states`, 2026-12-20). A share whose magnitude stays under the resolve floor (1e-20 W) at gmin and at ten times gmin is written as exactly 0, and the states table names its pins in `no_dc_path`. A signed roundoff is never written, because OpenSTA reads a negative leakage without a warning (design review, finding 27). A state whose every share is written as 0 has a total of 0. It stays out of the log-ratio histogram, the label search and its spread, and it is graded at -100% against a nonzero kit figure. The P-P plot keeps it, because it ranks values and takes no logarithm.

The kit ships no leakage_power group for the decaps, only cell_leakage_power. The one state of a cell with no input is graded on that figure, as any state is, where the kit ships no group and the figure is positive. A cell with inputs and no group stays ungraded, because its cell_leakage_power is no state's figure. The findings give, for each decap, its devices and gate area, our figure, the kit's, and what the kit's figure adds to a block's standby power for every 1000 sites (section Cells with no logic).

With SHORT high no device of the bleeder is off: the plan's review found its inner nodes at 0.069 to 0.383 V at ss, every gate 1.22 V or more above its source (finding 29). The state carries a designed current, not leakage. A state with no off device names the device with the largest Vds as its device, with that device's monitor figures, and its stack in `conducting_stack`, and the findings mark it as a designed current (design review, finding 29). The decaps' devices are named the same way, with a total of 0. The bleeder's figures stand 1e8 times above the rest of the section, and every limit of the states, the resolution and the proof scales with the figure there (tests/test_bleeder.py).

signoff can't check the leakage of these cells. We ran it once on a configuration of our own that named the combined characterisation library of ss_n40C_1v60, with `--only liberty,logic,arcs` (2026-12-20, not committed). Its liberty check passed the pins and tables of all six. Its logic check printed "note: no output, so no logic to simulate" for them, and its arcs check "note: no Liberty arc to simulate", so it simulates no leakage state of a cell without an output. Both are notes, not failing items, so no pending row can name them. The section library is left out at every corner, so signoff reads none of the six today. `make libcheck` and `make proof` stand in: the proof holds every state of the six, in every rail view, against the reference.

The study sample takes bleeder_1 for the family. A decap has no DC path at any temperature, so its sweep has nothing to fit. In a `make temperature` run of 2026-12-20 whose sample held decapkapwr_3, its fits found no positive power and its ss sweep failed to converge at 90 C. `make all` still sweeps every decap, and the disagreement study reads a step of 0 W as a state with no DC path, with no crossing temperature.

## States that fail at the new corners

Thirteen corners were added to the three the project started with. The screen judges convergence at every one of them, as it does at the first three, and a cell with a state that fails is left out at that corner by name (left_out in utdrip.toml), with the failing observations in its row of signoff/pending or in its library's corner row. Its library is judged on the cells that remain. No tolerance was changed for any of them. `make states` of 2026-12-21 failed these:

| corner | cell | states that fail | observations |
| --- | --- | --- | --- |
| ss_n40C_1v28 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 | the five of the first read 7.19e-18 to 8.74e-18 A on VPWR; of the second only op_src keeps Q |
| ss_n40C_1v28 | isobufsrc_1 | A=0 SLEEP=1 | only settle_high converges |
| ss_n40C_1v28 | isobufsrc_16 | A=0 SLEEP=0 | none converges |
| ss_n40C_1v28 | inputiso0n_1, inputiso0p_1 | as at ss_n40C_1v60 | only the two settles converge, or the observations stop up to 20% apart |
| ss_n40C_1v35 | inputiso0n_1, inputiso0p_1 | A=0 SLEEP_B=0 and A=1 SLEEP_B=0; A=0 SLEEP=0 and A=0 SLEEP=1 | the same |
| ss_n40C_1v40 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1, D=0 SLEEP_B=1 Q=0 | op and both settles of the hold state with Q=1 lose Q (0.619 V); the other two spread by 17% and 12% on VPWR |
| ss_n40C_1v40 | isobufsrc_16 | A=0 SLEEP=0 | none converges |
| ss_n40C_1v40, 1v44, 1v76 | inputiso0n_1, inputiso0p_1 | as at ss_n40C_1v60 | the same |
| ss_n40C_1v44 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1 | op does not converge; the other four read 9.278e-17 A on VPWR but place a_381_47 at 0.354 and 0.507 V |
| ss_n40C_1v76 | inputisolatch_1 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 | the five of the first read 1.04e-17 to 1.20e-17 A; op and settle_low of the second lose Q |
| ff_n40C_1v76 | inputisolatch_1 | D=0 SLEEP_B=0 Q=1, D=1 SLEEP_B=0 Q=1 | only op and op_gmin keep Q; settle_high loses it (0.687 V) |
| ff_n40C_1v76 | isobufsrc_8 | A=0 SLEEP=1 | only op and settle_high converge |
| ff_n40C_1v95 | inputisolatch_1 | D=1 SLEEP_B=0 Q=1 | only op and op_gmin keep Q; settle_high loses it (0.743 V) |
| ff_n40C_1v95 | decapkapwr_3 | always | its run at ten times gmin does not converge, and its total reads -2.9e-247 W (below) |

The isolation cells fail as inputiso0n_1 and inputiso0p_1 do at ss_n40C_1v60 (section Isolation cells): an inner node of a stack behind an off device takes its level from a few 1e-18 A at -40 C.

**The latch at the low ss supplies.** The review of the plan failed latch states at four of the five new -40 C ss corners and none at ss_n40C_1v35, and asked why the latch loses its level at 1.40 V and not at 1.35 V. We reran the latch's states session in copies of its deck (not committed), at every ss -40 C supply and in 5 mV steps from 1.35 to 1.40 V, with the stage's own screen:

| VDD (V) | states that fail |
| --- | --- |
| 1.350, 1.360, 1.380 to 1.395 | none |
| 1.355, 1.365, 1.370 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1 |
| 1.375 | D=0 SLEEP_B=0 Q=1 |
| 1.400 | D=0 SLEEP_B=0 Q=0, D=0 SLEEP_B=0 Q=1, D=0 SLEEP_B=1 Q=0 |

No supply sets a limit, so the pass at 1.35 V is not a property of that supply. The failures come from the solver, not from the latch:

- Two inner nodes sit between off n-channel devices: a_381_47 (X12, gate D, to VGND and X3, special_nfet_01v8, to a_476_47) and a_575_47 (X4 to VGND and X1 to a_476_47). At -40 C the currents that set their levels are 1e-18 A or less, most of it the gmin current of their junctions. With node 0 at VPWR, a current on the VGND side is resolved to about 1e-18 A (a lone nfet_01v8 whose terminals sit 1.4 V below node 0 reads its drain current in steps of 8.7e-19 A), so each observation stops these nodes wherever its own path leaves them.
- In D=0 SLEEP_B=0 Q=0 X3 carries the leakage of a_476_47 into a_381_47, and VPWR follows that node: forced from VGND to 50 mV at 1.40 V, VPWR falls from 1.048e-17 to 8.45e-18 A. The observations placed it at 15 to 34 mV (op and the settles) and at 558 mV (op_gmin and op_src), hence their spread.
- A hold state loses Q only where a release point fails Newton iteration. ngspice then solves that point again from the junction guesses, and a start switch inside its hysteresis band (0.5 V, 0.1 V) begins off, so the stored levels are released at that point with nothing held. In op of D=0 SLEEP_B=0 Q=1 at 1.40 V the first seven points stepped gmin, Newton failed again at Vhold 0.5625, and the restart from scratch converged silently on the third DC solution of the loop (a_476_47 at 0.587 V, Q at 0.619 V, 16.5 nA from VPWR). At 1.35 V both settles of the same state released by Newton alone and kept Q.
- With a_381_47 tied to VGND through 1 kohm in a study copy, op and both settles kept Q at 1.35 and 1.40 V, and VPWR read 8.2038e-17 and 8.7874e-17 A, the figures of the observations that kept it. That node's level does not enter VPWR in this state.
- Which observation converges also depends on the session's history: the op_gmin block of that state at 1.40 V keeps Q when it runs after the settles and loses it when run alone.
- Moving node 0 to VGND is no remedy. At 1.40 V it kept Q in op of that state, but the nodes on the VPWR side then failed, and at nine supplies from 1.28 to 1.76 V no more than two of the six states passed.

So a pass at 1.35 V or 1.60 V rests on the same unresolved nodes as a failure at 1.40 V. We keep the screen as it stands, leave the latch out where it fails, and carry two weaknesses that this study found: the hold switches' hysteresis lets a fallback release the stored level early, and op_gmin and op_src of the latch still count as two observations (row utdrip:states:lpflow_inputisolatch_1/stepped of signoff/pending). At ss_n40C_1v28 op_gmin and op_src of D=0 SLEEP_B=0 Q=0 differ (8.048e-18 against 7.185e-18 A), because one point of op_gmin was completed by gmin stepping.

**A run at ten times gmin that does not converge.** At ss_n40C_1v28 the run at ten times gmin of isobufsrckapwr_16 with A and SLEEP high fails dynamic gmin, true gmin and source stepping, and at ss_n40C_1v35 that of isobufsrc_16 with A and SLEEP low. It no longer stops the stage. The state keeps its screened figure, every share is marked unresolved, the states table gives the failure in `resolution_failed`, and the findings say "no zero-gmin figure: the run at ten times gmin did not converge" (tests/test_states.py::test_resolution_not_converged_leaves_every_share_unresolved). A block missing from that run's log still fails the stage, because the log is then cut.

Where such a state has a share under the resolve floor, only the two runs together show that the share has no DC path, so a signed roundoff can be neither zeroed nor written. The state fails with that reason. This left decapkapwr_3 out at ff_n40C_1v95, whose total reads -2.9e-247 W. Its run at ten times gmin also fails at ff_n40C_1v56 and ss_n40C_1v35, where every share reads exactly 0 or a positive roundoff and is kept, unresolved. A decap carries no current, so Newton's test on its VGND branch is set by abstol alone (1e-19 A), and that branch flips between 0 and 1.7e-18 A of roundoff from one iteration to the next.

**The transient op.** ngspice ends a failed operating point with a transient op, which has no step count of its own and whose result the log reader always rejects. At ss_n40C_1v35 the transient op of decapkapwr_3's run at ten times gmin ran for more than nine minutes. Every states deck now switches it off (`optran 1 1 1 0 0 0`), as the latch's deck already did, and accepts ngspice's exit status 1 when its last analysis fails. At the six corners built before, every state of every cell kept its status and its count of accepted observations, and every written figure was unchanged to all printed digits.

**Pin capacitance.** The capacitance deck's first operating point failed gmin and source stepping at ten cell-corners of isobufsrc_2 to _16 and isobufsrckapwr_16 with SLEEP high at the ff -40 C corners, and at eleven of inputiso0n_1, inputiso0p_1 and the latch at the ss -40 C corners, where the states of several of them pass. The deck now runs at a gmin of its own, 1e-12 S. Its figure is the charge of an edge, about 1e-15 C, and gmin current adds at most 1e-20 C over the integration window. For isobufsrc_4 the charges moved by at most 0.03% against the runs at 1e-18 S at tt, ss and ff_n40C_1v65.

## Booking

The power of a state is the sum of V × I over the supply pins and VPB, each pin at its own level. The n-well current is split among the p-channel devices by their bulk current, -(ibd + ibs - igidl - igisl - isub) in ngspice's n-channel sense, and each share is booked to the supply that feeds its stack. The split must close on I(VPB) within 0.1% or 1e-21 A. Impact ionisation (isub) leaves through the bulk as GIDL does. It is negligible up to 100 C, but at ff and 150 C each on pfet_01v8_hvt of clkinvkapwr_2 carries 4.5e-14 A of it, and without it the split missed I(VPB) by 0.12% to 0.25% in six states. The stack of a device is found by walking the p-channel channel graph from it to a supply. A device reaching two supplies is refused.

A device is off when max(vgs, vgs - vds) < vth, all in ngspice's n-channel sense. The leaking device of a state is the off device with the largest sum of abs(id), abs(ibd), abs(ibs), abs(igidl) and abs(igisl). A stack is a group of same-polarity devices joined through inner nets, keyed by the rails, outputs and nets it touches, and its dominant device is its off device with the largest abs(id).

## Study sample

The per-cell stages (monitor, states, capacitance, compare, lib, libcheck, mapcheck and proof) run on every configured cell. The studies that only inform a decision (the solver study, the plain netlist study, the low-supply study, the temperature study, the model-load check and the same studies of the hdll twins) run in CI on the sample named under `[sample]` in each configuration: the six named cells and one cell of each family built, and for hdll both twins. The loader refuses a sample that is empty, names a cell that is not configured, or holds no cell of a library characterised at some corner. `make all` runs every study on every cell. Each study's report says which of the two it ran on. A corner takes the cells of the libraries characterised there, less the cells its `left_out` names, so at the hot corners a study takes the sample's named cells alone. Run on every cell without that, the study chose gmin 1e-17 S at ss, because the failing states of the two left-out cells passed the screen there by chance (review row I8).

In the findings the plain netlist and low-supply sections grade the cells that their last run measured and list the others as not in the study sample. The temperature part of the disagreement study lists a graded state of a cell that was not swept in the same way, and fails when a cell of the sample has no sweep.

## Solver settings

reports/tolerance.md holds the study and the command that made it. gmin is the lowest candidate at which every state of every cell passes its screen, and that is 1e-18 S at every corner. The plan's rule takes the lowest candidate at which every observation converges. In the study of 2026-12-20 over the six cells at reltol 1e-3 no candidate met it at tt and ff, because a held-low settle of inputisolatch_1 (D=0 SLEEP_B=0 Q=1) fails at every candidate there, and at ss it took 1e-15 S, because op_src fails at -40 C below it. At ss that rule would have written a state at 895 times its figure at 1e-18 S, almost all of it gmin current. At reltol 1e-4 no candidate meets it at any corner (at ss a settle or op_src fails at every candidate), so we keep the screen rule, which still asks for three accepted observations in every state. reltol 1e-4 and vntol 1e-6 are the loosest values offered whose booked figures (power per supply pin and the total) move by less than 0.5% when tightened tenfold at ss, each observation compared with itself. The raw pin currents are reported beside them and are not the criterion, because in the latch at ss VPWR itself carries 7e-18 A beside 9e-13 A in the well and moves by 11% while its booked share moves by less than 0.01%. abstol is 1e-19, the largest step at least three decades below the smallest resolved rail share (8.55e-16 A, VPWR of inputiso1p_1 with A=0 and SLEEP=1 at ss). `make study` fails when utdrip.toml holds a value looser (larger) than the study's choice on the cells that run took, and lets a tighter one stand, because a tighter tolerance or a lower gmin brings a figure nearer its solution, and a state that no longer converges at it fails its screen and is left out by name. The study's runs at the configuration's own gmin and tolerances are the states stage's sessions deck for deck, so they are read again from the states stage's run folders rather than run twice.

CI runs the study on the sample and `make all` on every cell, and the two choose differently. In the `make all` run of 2026-12-21 over every cell, the hd study chose reltol 1e-5: at 1e-4 op and settle_high of isobufsrc_8 with A=0 and SLEEP=0 at ss_n40C_1v28 move by 2.8% when reltol is tightened tenfold, and by 0.09% at 1e-5. Over every hdll twin it chose abstol 1e-20. utdrip.toml still holds the sample's choice, so `make all` stops at both studies. We ran the states stage at tt_025C_1v80, ss_n40C_1v28 and ff_n40C_1v76 at reltol 1e-5 beside a run at 1e-4, each on two cores of its own: it took 165 s against 128 s, and 15 states failed their screen against 10. Eight that pass at 1e-4 failed, among them isobufsrckapwr_16 with A=1 SLEEP=1 at ss_n40C_1v28 and with A=0 SLEEP=1 at ff_n40C_1v76, clkbufkapwr_1 with A=1 at ss_n40C_1v28 and three more latch states there, and three that fail at 1e-4 passed. Taking the tighter settings, and what they do to the figures, the left-out cells and the CI time, is the repair of `make all`, which is not done yet.

A bound on two readings of one solution judges the solver's own tolerance when it stands near reltol. The well split (0.1%) compares I(VPB) with the sum of the bulk currents of the same operating point, and the reference's KCL checks (0.5%) compare rails of one reference solution, so each must stand at least ten times above the reltol of the runs it judges. The screen's 2% range across observations is held to the same rule. The configuration loader refuses any configuration that breaks it and names both figures, and the study offers only reltol steps that keep it, so 1e-3 is no longer run. At reltol 1e-3 the split had rejected a step of the temperature study that was 0.15% off on a fresh start (section Temperature study).

At reltol 1e-4 some releases need more Newton iterations than ngspice's defaults allow. With the default itl2 the session at ten times gmin failed the latch at ss (D=0 SLEEP_B=0 Q=0, and Q=1 at itl2 1000), and with the default itl1 the plain operating point of the hdll inputiso1p_1 with A=0 and SLEEP=1 failed at ss_n40C_1v44. The states and study decks therefore set itl1 = 500, later 2000 (below), and a deck that releases a stored level (the latch's own, and the session at ten times gmin) sets itl2 = 2000 ([solver] itl2_held in utdrip.toml). Every other deck keeps itl2 = 100, which is what ngspice applies for its default of 50. A sweep step that still fails falls back to stepping with the same limit at every step, so a settle that fails costs about itl2 / 100 times as much as before. In a deck that releases a stored level the sweep stops at that step (section Gmin stepping). We first set itl2 = 2000 in every deck. That took the states stage on two cores from 44.5 s to 157.5 s, and the settles it made slow failed at either limit: with itl2 = 100 in the decks without a stored level only one state keeps an observation fewer (clkinvkapwr_2 A=1 at ss, 4 of 5), and every state passes. reports/ci_time.md, section Solver tolerance, gives the states stage's time on two cores before and after.

The isolation family needed more. At ss the plain operating point of isobufsrc_16 with A=0 and SLEEP=0, and then its op_gmin, failed at itl1 = 500 and converged at 2000, its four converged observations agreeing within 1e-7 on VPWR and 0.6% on VPB. At 20000 and 50000 the same cell gave the same figure, while the NAND-stack states of inputiso0n_1 and inputiso0p_1 passed or failed their screen from one limit to the next (section Isolation cells), so a limit was not picked to pass them. [solver] itl1 is 2000 in both configurations, and no figure of the twelve cells built before moved by a printed digit. The reference needed itl1 = 20000 at ss for isobufsrc_1 to _16 with A=0 and SLEEP=1 (5000 still failed for four of the eight readings).

A share is resolved when it moves by less than 5% or 1e-20 W in a separate session at ten times gmin. Each cell has that session of its own at each corner, taking only the plain operating point. A session that held every cell of a corner solved all of them at every point, so its cost grew with the square of the cells: at ss it took 190 s of the states stage's 200 s on 8 cores with nineteen cells, and 27 s in all with a session per cell, every figure unchanged but a zero-gmin figure of isobufsrc_8 at ss (1e-4 of it). A state whose block is missing from that session, or whose point there did not converge, fails the states stage. An unresolved share is written as measured and marked as a gmin upper bound in the findings. The one such share in this release is KAPWR of clkinvkapwr_2 with A=0 at ss (5.7e-18 W at 1e-18 S, 5.2e-17 W at 1e-17 S).

The gmin current of a junction is gmin times the voltage across it, so a share is linear in gmin while the operating point stays put. Beside each unresolved share the findings give the zero-gmin figure I0 = I(g) − (I(10g) − I(g)) / 9 from the two sessions, but only where every free node (outputs and inner nodes) moves by less than 1 mV between them. Otherwise they say "no zero-gmin figure", because an inner node that moves changes the device currents as well. For the share above I0 is 6.0e-19 W, against 5.8e-19 W from two subthreshold currents of 1.83e-19 A at 1.6 V in single-device decks (tests/test_hand.py). Liberty keeps the figure at the configured gmin, because that is what signoff and the proof simulate.

Note that `option gmin=` given within a session changes only part of the circuit's gmin, so each gmin has a session of its own.

## Model load

The states, capacitance, study and proof decks load a model file that `make models` generates per corner into build/models/CORNER.spice from the kit's own section of libs.tech/combined/sky130.lib.spice. It keeps the section's .param lines, its three parameter files (FET, resistor and capacitor, because models_global reads all three), models_global, models_fet and the discrete corner file, and leaves out the bipolar, diode, resistor and capacitor models. The generator lists every .subckt and .model the kept files define, following their includes, and fails naming any model that a cell's netlist asks for and the file lacks. The file is never committed.

`make loadcheck` runs the states of every built cell at ss again with the whole section and compares every printed value, currents, node voltages and device fields alike. A relative difference above 1e-9, a missing block or value, or a block that converged in one run only fails CI. reports/model_load.md gives the counts and the largest difference.

A settle reads its last sweep point by a literal index, which ngspice evaluates far faster than `length()`. The deck prints v(hold) at the same index, and the observation is rejected unless it reads 0 V, so a sweep of another length can't be read at the wrong point.


## Device monitor

`make monitor` sweeps every (model, W, L) of the six cells' netlists, and nfet_01v8 and pfet_01v8 at the sizes of their own polarity, in one session per corner that loads the whole combined library. The device list is read from the netlists and checked against the size bins of every binned subcircuit that the section loads, before the session starts. A device of a cell with no bin fails the stage with the device named, and a twin with no bin is left out with that reason (nfet_01v8 at W 0.36 um).

Every device has its own drain, source and bulk source. Source and bulk sit at node 0, the gate sweeps from -1.0 V to VDD in 5 mV steps (mirrored for the p-channel devices) at abs(Vds) = 0.05 V and at VDD, and drain and source areas are W × 0.29 um. The source terminal carries the channel current alone, without the drain junction's floor or GIDL. The start is deep enough for every window to lie inside the sweep at every corner up to 150 C. The deepest window seen starts at -0.775 V (pfet_01v8 W 1 um at ff, 150 C and VDD drain bias). The session runs at reltol 1e-4, vntol 1e-9 and abstol 1e-24. The smallest current in any window is 1.1e-23 A (pfet_01v8_hvt W 0.42 um at ss and 0.05 V), and every window current reads the same to ten digits at abstol 1e-27. At reltol 1e-3 and abstol 1e-19, the states' settings before reltol was tightened, the Ioff of nfet_01v8 at ss read 1.7% low.

| figure | read from |
| --- | --- |
| Ioff (A/um) at 0.05 V and VDD | source current at Vgs = 0, over W |
| GIDL (A/um) | bulk current at Vgs = 0, Vds = VDD, over W |
| SS (mV/dec) at both biases | straight fit of log10 of the source current over the subthreshold window |
| DIBL (mV/V) | shift of the 1 nA/um crossing between the two biases, over the Vds step |
| Ion/Ioff (decades) | source current at Vgs = Vds = VDD over that at Vgs = 0 |

The window holds the points of channel current from the lower of Ioff (Vgs = 0 at that sweep's drain bias) and 1 nA/um times W down to two decades under it. It is found from Vgs = 0 downward, so it ends at the off point of a device that is well off and at the 1 nA/um crossing of one that is not. Its place follows the current level and not the local slope, because deep below threshold the slope barely changes and its steepest point wanders with noise. A window that meets the start of the sweep fails. A fit needs 12 points, R² of 0.999 and no residual above 0.05 decade, limits that are never eased. A sweep that does not fit fails the stage with device, corner and bias named unless it stands in signoff/pending with its fit figures, and a listed sweep that now fits fails it too. The gmin current of the drain junction is gmin × Vdb and lands in the bulk current, so a GIDL figure of which 0.9 gmin × VDD is more than 5% is marked a gmin upper bound. At ss that is the GIDL of every n-channel device.

reports/monitor_CORNER.md gives the figures and fits with the run that made them, reports/plots/monitor_CORNER.png the sweeps at VDD with the window drawn bold, and every findings row names its leaking device with Ioff at VDD, SS at VDD and DIBL.

## Pin capacitance

Each input is measured by charge over swing in a session of its own per cell and corner, with node 0 at the supply level as above. The input is ramped from one rail to the other in 100 ps, 1 ns into a 6 ns transient, with every other input held at each of its levels in turn and no load on the outputs. The charge drawn from the input source from 0.5 ns to 6 ns, divided by VDD, is the capacitance of that edge. rise_capacitance and fall_capacitance are the means over the held states, and capacitance is the mean of the two. A run that reports a convergence failure or prints no charge fails the cell at that corner, and the writer leaves such a cell out. The transient uses reltol 1e-4, vntol 1e-6 and abstol 1e-15 with the corner's gmin.

A 10 fF capacitor added from A to VGND inside clkinvkapwr_2 reads back as 9.97 fF rising and 9.95 fF falling at tt (tests/test_capacitance.py).

## Supply booking finding

For each state, a share drawn through a supply other than the cell's primary one (KAPWR, LOWLVPWR) is listed when no shipped leakage group that matches the state books it to that pin, and so is a shipped group that books to a pin our booking gives nothing. The kit's groups for clkinvkapwr_2 name no related_pg_pin, so both of its states are listed at every corner with their whole power on KAPWR.

## Kit disagreement study

At every corner with a shipped table the findings test three explanations of the kit's disagreement, each from our own runs. None of them changes what is graded or released.

| explanation | test |
| --- | --- |
| temperature | the temperature at which each state's figure in the temperature study, swept at the corner's own process and supply, meets the shipped value, read between two steps on the Arrhenius line through them (straight in ln P against 1/T); of several crossings the one nearest the corner's temperature |
| state labels | every relabelling of a cell's shipped groups by inverting one input (Q of the latch counts as one) or by another order of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the cell's graded states after the cell's common ratio is divided out |
| booking | a shipped cell-state within ±10% of one rail's share (VPWR, KAPWR, LOWLVPWR as booked, or VDD × I(VPB)) while the total is not |

A state whose sweep lacks an accepted step has no crossing, and the findings name the step. A state that meets its shipped value nowhere from -40 to 175 C is reported as such, with the side the model stays on. Per corner we give the median and the spread of the crossings, and the kit median that every state taken at that median temperature would give.

The label score divides out the common ratio, because the signed error cannot fall below -100%, so a uniform scale error alone made an inverted pin look better (shipped set to 14 times measured gave clkinvkapwr_2 92.9% as labelled and 50.1% with A inverted). A relabelling is reported only when it beats the labels as shipped by more than the largest gain that the same search finds in 200 seeded draws of correctly labelled data: the cell's measured figures as the shipped ones, at the cell's common ratio, with log-normal noise of the spread at ss_n40C_1v60, the released corner. That spread is 1.4826 times the median abs residual of log10(utdrip / shipped) about each cell's common ratio, a robust standard deviation, 0.33 decade. The plain standard deviation is 0.84 decade, set by the two cells whose states the kit gets wholly wrong, and noise that large hid every relabelling. Ties go to the first relabelling in order (inversions, then orders).

Each result carries the kit median it would give: at the median crossing temperature, with the relabelling applied to that cell, or with each matching state graded against its rail.

| corner | states that meet the shipped value | median crossing (C) | kit median there | relabelling reported | booking matches |
| --- | --- | ---: | ---: | --- | --- |
| tt_025C_1v80 | 10 of 22 | 54.3 | 148.6% | isobufsrc_4 with A inverted, 0.046 against 0.493 decade, kit median 52.2% | isobufsrckapwr_16 A=0 SLEEP=1 on VPWR (+0.4%), kit median 69.3% |
| ss_n40C_1v60 | 15 of 22 | 54.7 | 25.0% | inputiso1p_1 with SLEEP inverted, 0.249 against 0.997 decade, kit median 45.0% | none |
| ff_100C_1v95 | 21 of 22 | 152.9 | 51.1% | none | none |
| hdll tt_025C_1v80 | 5 of 8 | 55.4 | 112.5% | none | none |
| hdll ff_100C_1v95 | 5 of 8 | 163.5 | 35.6% | none | none |

The figures are those of `make compare` and `make hdll-compare`, 2026-12-20, in reports/findings_CORNER.md and reports/hdll/findings_CORNER.md. The hdll twins are swept by the temperature study at their own processes (tt 1.80 V, ss 1.44 V, ff 1.95 V, reports/hdll/temperature.md), and their label search takes its noise from the spread of the hd cells at ss_n40C_1v60, because no hdll state at ss_n40C_1v44 can be graded. hdll ships no 100 C table but ff_100C_1v95, so the temperature study grades that one alone.

## Plots

reports/plots holds, per corner, a histogram of log10(utdrip/shipped) with one colour per state and a P-P plot of the utdrip totals against the shipped values, the cumulative probability of each taken as rank/(M + 1) as in Electrical characterisation of matched pairs, section 3.5. The axes are linear in probability because the two samples barely overlap at ff, so a normal-scaled axis would lose the points at probability 0.

## Plain netlist study

The kit's plain SPICE (libs.ref/sky130_fd_sc_hd/spice) is run through the same states into build/plain and graded beside the extracted netlist in the findings. It gives no drain and source areas, so BSIM4 falls back to its fixed junction saturation current. The written library never uses it.

A plain state that fails its screen is listed in the section with its reason and left ungraded, and the stage goes on. The plain netlist of lsbuf_lh_isowell_4 leaves the lower VGND rail as a floating net (a_424_82#), so its states fail with X off level (at tt 0.49 V with A low and 1.55 V with A high), all but A high at ff. That cell is outside the sample, so only `make all` shows this.

## Proof

proof/lpflow_cells.v holds one instance of each cell characterised at tt, ss and ff with every input on a port of its own, and proof/vectors.csv is a fixed list of vectors that walks every legal state of every cell at least once. A vector also sets the latch's Q, which OpenSTA takes through set_case_analysis on the cell's Q pin (a case on the output port does not reach its `when` conditions) and the reference holds as the stored level. `make proof` fails when a state is not walked, when an input shares a port, when a cell characterised at the corner has no instance, or when an instance is of a cell not characterised there. The 150 C corners, which characterise the named cells alone, read proof/hot_cells.v and proof/hot_vectors.csv. The proof runs at every characterised corner, released or not. A cell that a corner's `left_out` names is left out of the proof there: its instance, its ports and its vector columns are dropped from a copy of the netlist and vectors under build/proof/CORNER/design, and the report lists it with its reason.

OpenSTA reads the written libraries themselves, the combined characterisation library and one rail view per supply pin. A written library holds only the cells released at its corner, and OpenSTA makes an instance of any other cell a black box at 0 W, so each written library is read on a copy of the proof netlist and vectors that keeps only the instances of its own cells (build/proof/CORNER/written_LIBRARY). A library released at the corner whose file is missing fails the proof.

| library | built from | what OpenSTA reads |
| --- | --- | --- |
| written | `make lib`, at each corner where the library is released | the file as shipped, on the instances of its own cells |
| unsplit | the characterisation files combined, at every corner | the library as written, every cell characterised at the corner |
| VPWR view | the characterisation files combined | VPWR groups only, VPWR primary_power |
| KAPWR view | the characterisation files combined | KAPWR groups only, KAPWR primary_power |

OpenSTA 3.1.0 counts only leakage_power groups on primary_power pins and falls back to cell_leakage_power where no group holds, which is why every supply pin is written primary_power (section Written libraries). A view drops cell_leakage_power and default_cell_leakage_power and writes a zero-valued group for every legal state without a share on its pin. A cell without the pin gets zero groups on its primary_power pin. The builder refuses a view that keeps either fallback, misses a state or counts a group of another pin. The views live under build/proof and are never shipped.

sta/proof.tcl reads each library and the netlist, applies every vector with set_case_analysis and prints report_power of every instance as JSON. An output line that is not read, a missing instance or vector, a negative or unreadable figure or anything on stderr fails the proof.

The reference is a separate ngspice run that shares no code with the states decks. src/utdrip/proof/reference.py builds it from proof/lpflow_cells.v with a deck template of its own (reference.sp.j2) and uses only the netlist parser, the ngspice runner and log reader, the configuration and the `when` evaluator. Each cell runs in one session of its own from build/extracted, with one source per pin (supplies and VPB at VDD, VGND and VNB at 0 V, inputs at 0 V or VDD). The session solves each state that the vectors walk the cell in once, and every vector that walks the cell in that state takes its reading. Before each solve `alter` sets every source, the hold levels included, to the state's level. Each state is solved twice, first with node 0 at ground, then with every source moved down by VDD, so that node 0 sits at the supply level. The latch is solved by a held release and every other cell by its plain `op`, as below. A session never holds two cells, because one session for all six cells failed gmin and source stepping at ss while each cell alone converges. At tt this makes 34 sessions where one per cell and vector made 204. On two pinned cores (JOBS=2) the proof of the six built corners took 78 s wall and 124 s CPU, the comparison below included, against 214 s and 360 s before (medians of three runs, 2026-12-21).

A state that does not converge fails alone. Its own blocks of the log carry the failure, and the reader refuses a block whose sources are not printed at the levels of its own solve. No two solves of a session set every source alike, so the plot of an earlier solve can't pass for an analysis that never ran. After a failed `op` ngspice-45 prints from an empty plot, and after a failed sweep it prints the last point reached under the index asked for, which the check of v(release) catches. A failed solve can also change the solves after it in the same session. In a session of isobufsrc_4 at ss with A=0 SLEEP=1 made to fail, A=1 SLEEP=1 then read 4.142765e-13 W against 4.142812e-13 W in the session of every state, so the states after a failed one are solved again in a fresh session.

At the corner named by alone_corner in [reference] (ss_n40C_1v60) the proof also solves every walked state in a session of its own, the earlier form, with the same deck builder. The proof fails when any reading of the two (instance total or rail) differs by more than the KCL bound below, and the proof report gives the largest difference. All 201 readings of the 79 states at ss agreed to the last printed digit. Against the readings of one session per cell and vector, every reading at tt, ss and the 150 C corners of tt and ss was unchanged. At ff_100C_1v95 the largest move was 2.8e-7 of the reading (isobufsrc_16 with A=0 and SLEEP=1, 715.58304 to 715.58284 pW), and at ff_150C_1v95 it was 1.4e-9 (`make proof`, 2026-12-21). With the levels of that state written into the netlist instead of set by `alter`, its deck gave the old reading again, so we take the move to come from how ngspice reads 1.95 V on the two paths.

The latch's stored level is held through the stepping. A conductance of 1 mS from Q and from the gate of Q's output inverter to their named levels is scaled by a control source, which a DC sweep takes from 1 to 0 in 16 steps. The last point has no hold at all and is reached by continuation from the held solution, so it is the plain operating point of the free latch at that level. A separate `op` after the sweep is not used, because ngspice starts it afresh and the latch fell to Q = 1 from a held Q = 0. Every output, Q included, must end within 10% of VDD of its level, or the vector fails.

A cell with no stored level has one DC solution, and the reference reads it at its plain operating point (`op`), with no hold and no release. The combinational cells used to hold their outputs through the same sweep. With clkbufkapwr_16 at A=1 at ss, two of its sixteen points (11 and 15) then failed Newton from the converged point before them, and the fallbacks ended in the transient op, which the log reader rejects. The plain op of the same deck converges without a message, to the sweep's last point within every printed digit (I(VGND) 1.025959143510e-12 A). With node 0 at ground the body resistors of the 20 p-channel devices sit at 1.6 V, and the KAPWR branch current moved by about 1e-16 A from point to point against abstol 1e-17 A. Each added Newton solve is one more chance for that roundoff to stop convergence. We did not loosen abstol. Over the 2,082 instance and rail readings of the nineteen cells built before (570 at tt, 510 at ss, 570 at ff and 144 at each 150 C corner), the largest move was 1.2%, in the gmin-bound KAPWR share of clkinvkapwr_2 with A=0 at ss (5.652e-06 to 5.722e-06 pW, now equal to the states' figure). Every other reading moved by 0.03% or less (`make proof`, 2026-12-20). Of the 192 hdll readings only one moved, by 4.1%: VPWR of inputiso1p_1 with A=0 and SLEEP=1 at ss_n40C_1v44, from 0.0002027 to 0.000211 pW against 0.0002109 pW written (`make hdll-proof`, 2026-12-20).

The reference reads its figures on its own terms:

| figure | read from |
| --- | --- |
| instance total | VDD × (I(VGND) + I(VNB)), the ground side, in the run with node 0 at ground |
| supply rail (VPWR, KAPWR, LOWLVPWR, VPWRIN) | VDD × (its own source current + its share of VPB), in the run with node 0 at the supply |
| share of VPB | the saved bulk currents of the p-channel devices in VPB ([ibd], [ibs], [igidl], [igisl], [isub]) in that release, each booked to the one supply its channel reaches through p-channel devices |

A branch far from node 0 carries the roundoff of the 50 ohm body resistors (rbodymod = 1), so each figure is read in the run whose node 0 sits at its own level. With node 0 at ground alone, I(VPB) of isobufsrc_8 with A=0 and SLEEP=0 at ss read 4.0037e-15 A against 4.8629e-15 A in the bulk currents, at abstol 1e-17, 1e-19 and 1e-21 A alike, and isobufsrc_16 1.2004e-14 A against 9.7496e-15 A. Two checks close each reading. The device bulk currents must add up to I(VPB), and the supply side (every source at its level) must agree with the ground side, each within 0.5% or 5e-16 A. With one release at ground the largest roundoff seen on such a branch had been 2.1e-16 A (VPB of clkinvkapwr_2 with A low at ff). A state that does not converge, a reading that fails either check or an output off its level fails every vector that walks the cell in that state, and no other figure stands in.

The reference's solver settings are its own ([reference] in utdrip.toml) and stand in each proof report. gmin is the corner's, because the written figures carry that gmin. abstol is 1e-17 A, 60 times under the 1 fW view floor at 1.6 V. At 1e-18 and 1e-19 A the release sweep restarted gmin stepping at some points at ss and the latch lost its level. reltol is 1e-4, so that the 0.5% KCL checks stand 50 times above it (section Solver settings), and itl1 is 20000 and itl2 2000 so that neither the first point nor a later step of a release is cut off by the iteration count. At reltol 1e-4 the reference did not converge for the latch at ss with D=0 SLEEP_B=0 Q=0 at itl2 500, nor for the hdll isobufsrc_4 with A=0 and SLEEP=1 at ss_n40C_1v44 at the default itl1, nor for isobufsrc_1 to _16 with A=0 and SLEEP=1 at ss at itl1 5000. Each deck's title carries the digest of its netlist and model file, so a changed file is simulated anew.

| check | STA | SPICE | bound |
| --- | --- | --- | --- |
| instance | sum of the views | reference total | max(5% of SPICE, 1 pW) |
| written library | report_power on each released library as written | reference total | max(5% of SPICE, 1 pW) |
| unmodified library | report_power on the characterisation library | reference total | max(5% of SPICE, 1 pW) |
| view against the reference | that view | the reference's reading of its rail | max(5%, 1 fW) |
| view against the states' booking | that view | power booked to its pin in build/states | max(5%, 0.01 fW), or max(5%, 1 fW) where the share is a gmin upper bound |

The view held to the reference is what catches a wrong state under the instance floor. At ss 8 of the 22 states are under 1 pW, and a state written at 300 times its figure there passes the instance bound, while its view agrees with the states' booking, which carries the same error.

A failed reference reading fails its checks. reports/proof_CORNER.md gives every check with both figures, names the worst of each kind, and lists the states below the 1 pW floor. The faults of the specification are [[fault]] entries of signoff/lpflow.toml, planted in a copy of the project by signoff:

| fault | planted as | caught by |
| --- | --- | --- |
| leakage_power_unit off by 1000 | patch to the header template | proof at tt, instance bound of clkinvkapwr_2 with A high |
| KAPWR leakage booked to VPWR | patch to the writer's booking | proof at ss, KAPWR view of clkinvkapwr_2 with A high |
| `when` inverted on clkinvkapwr_2 (8 pW between its states at tt) | patch to the writer | proof at tt, instance bound of clkinvkapwr_2 with A high |
| dominant off nfet_01v8 with L doubled (X0 of clkinvkapwr_2) | build step that edits build/netlists | proof at tt, KAPWR view of clkinvkapwr_2 with A low (0.410 pW written against 0.109 pW) |
| least and greatest state swapped | patch to the writer | `make libcheck` |
| SLEEP of inputiso1p_1 driven low in A=0 SLEEP=1, the output checked against the driven levels | patch to the states deck builder | proof at ss, VPWR view of inputiso1p_1 against the reference (0.4104 pW written against 0.001361 pW) |
| a decap's share with no DC path written with its roundoff | patch to the states stage | `make libcheck`: KAPWR of decapkapwr_3 at tt written as -1.693e-173 nW |

A fault copy rebuilds and proves only what its item needs. `make states CELLS=... CORNERS=...` measures the named cells at the named corners and writes their rows over the rows of the last run, keeping every other cell's, and `make proof CORNERS=...` proves the named corners alone. length_doubled reruns the states of clkinvkapwr_2 at tt and sleep_mislabelled those of inputiso1p_1 at ss, and every proof fault proves the corner of its item. In the 2-core CI run of 7240660 signoff's six fault copies and its clean copy took 60 s in all, against 269 s when each copy reran the whole states stage and proved six corners (reports/ci_time.md).

## Library consistency

`make libcheck` reads every characterisation file and written library back with a Liberty parser, refuses a negative leakage_power value, which OpenSTA reads without a warning, and holds each cell to its own groups: leakage_state_least and leakage_state_greatest must name the states with the smallest and largest sum of groups, and cell_leakage_power must be their mean within 1e-6. The writer takes both from the groups it writes, so the library agrees with itself as OpenSTA adds it up.

## Mapping with Yosys

`make mapcheck` maps yosys/iso_wrap.v, a small isolation wrapper (an AND with an inverted sleep input, an OR with sleep and an inverter), once per corner onto every library written there, read together, and reads the mapped netlist back in OpenSTA with the same libraries. A corner where no library is released is mapped on its characterisation files, combined under the library header, for hd and hdll alike. It fails when Yosys exits with an error or prints a warning, when the mapped netlist uses a cell the libraries lack or none at all, or when OpenSTA prints anything while reading the libraries and linking the netlist. ABC's note that a network is combinational is the one message let through. At ss the wrapper maps onto isobufsrc_4, inputiso1p_1 and clkinvkapwr_2.

ABC's Liberty reader needs an inverter and a buffer among the cells it reads. Without both it printed "genlib library reader cannot detect the buffer gate" and crashed in `&nf`, for the hdll twins and for the hd named cells without clkinvkapwr_2 alike. `abc -liberty` (once per library) is therefore used only when the functions of the cells read include an inverter and a buffer. Otherwise mapcheck takes the gate route: it finds the two-input gate that each cell's `function` is (A&!SLEEP is AND-NOT, A|SLEEP is OR) and an inverter cell for ABC's own NOT gate, runs `abc -g` on those gates and replaces each by its cell with `techmap`.

Where the libraries written at a corner lack a gate the wrapper needs, mapcheck maps onto the corner's characterisation library and says why in its line. That is a set with no two-input gate (level shifters alone), or one with no inverter: when the tt section library was written with the isolation cells and the shifters alone, ABC left the wrapper's `assign enable_n = ~enable` in the netlist, which OpenSTA refused as a syntax error. A corner that writes no library (tt and ff today) maps onto its characterisation library too. A mapped netlist that keeps an assignment through a logic operator fails as a missing gate, and only that failure leads to the characterisation library.


## Temperature study

`make temperature` puts every state in a trend over temperature. A process is the models, supply and gmin of one named corner (tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95). Each process is swept at its own supply from 175 C down to -40 C in 5 C steps, in one ngspice session per cell. The deck is the states deck, with the same sources and node 0 at the supply level, the generated FET-only model file, the [solver] tolerances, the corner's gmin and one thread. A behavioural source writes `temper` into every row, and every value is read from a `wrdata` file.

| cells | analysis | start of each step |
| --- | --- | --- |
| combinational | `dc temp 175 -40 -5` | the previous step's solution, and the plain operating point at 175 C |
| inputisolatch_1 | `dc Vhold 1 0 -0.0625 temp 175 -40 -5` | storage nodes and Q held at the named level through 1 kohm and released in 16 steps, from the previous step's solution |

The combinational states take the plain operating point, which is the states stage's op observation for them and has a single solution. The latch is held and released at every step, because a hold state can settle at the other level without a message.

We sweep from hot to cold because a start from scratch is least reliable where the off currents are smallest. In our runs every convergence message came from a step at or below -25 C. At reltol 1e-3 a held start of the ss hold state D=0 SLEEP_B=0 Q=1 at -40 C released to Q = 0 V, and the states stage's op observation of that state fails at -40 C at either reltol. At reltol 1e-4 the sweep keeps that state's level at every step.

itl1 is 500 and itl2 500, and itl2 is 10000 in the latch's sessions ([temperature] in utdrip.toml), rather than ngspice's 100 and 50. With abstol 1e-19 A several steps needed more than 50 iterations, and a step past the limit falls back to gmin and source stepping inside the sweep, where its messages can't be tied to that step. At reltol 1e-4 the latch at ss left steps unconverged with the states stage's itl2 of 2000 (-40 C of D=0 SLEEP_B=0 Q=1, which neither settle start recovered, and -25 C of Q=0), and at itl2 500 (-25 C and -30 C).

Every step is checked as follows:

- A sweep whose log block holds any convergence message of section Observations is split in halves, which run again in the next session, down to single steps. A single step with a message is rejected as not converged, so no step is taken from a block with a message.
- Every kept row goes through the states stage's observation check and booking. Outputs must lie within 10% of VDD of their level, the latch's storage nodes and Q at the named level, every value must be present, and the well split must close within 0.1% or 1e-21 A. A step that fails is rejected with that reason.
- A step still rejected is measured again alone from the settle starts of the states stage: the free nodes that hold no stored level start low, then high, while the stored levels are held, and the hold is released at that temperature. The first start that converges and keeps every level stands, and the report names the step and its start. The states stage reaches these states the same way, through its settles, where a plain operating point fails.
- A step rejected from every start is named in the report and never interpolated over.
- The data file of a clean block must hold the deck's columns and one row per step (17 per step for the latch, v(hold) running from 1 to 0), each row at its own step's temperature, with finite values. A missing block, a cut log, or a missing, short or garbled data file fails the stage.

ngspice exits with status 1 when the last analysis of a batch run stopped, so this stage accepts that status and relies on the block messages.

A step started afresh stops once Newton is within reltol. At reltol 1e-3, which equalled the 0.1% bound of the well split, the split rejected such a step on solver tolerance alone: with a failure planted at 65 C, the A=0 step of lsbuf_lh_isowell_tap_1 at tt and 25 C missed the split by 0.15% in its halved run, while the whole sweep booked it within the bound. reltol is now 1e-4 (section Solver settings).

| figure | rule |
| --- | --- |
| Ea (eV) | least-squares line of ln P against 1/T (T in K) over the accepted steps from -40 C to 125 C, at least 3 steps, given when R² of ln P is at least 0.99, otherwise "no single energy" |
| 150 C ratio | P at 150 C over the value at 150 C of a line fitted from 100 C to 125 C alone |
| falling leakage | a drop of more than 1% between neighbouring accepted steps, taken from cold to hot, neighbouring drops joined into one span |
| agreement | at every configured corner of a swept process and supply whose temperature is a sweep step, abs(sweep − states) ≤ max(5% of the states figure, 0.01 fW) |
| kit at 100 C | the kit's tt_100C_1v80, ss_100C_1v60 and ff_100C_1v95 tables against the 100 C step, with the comparator's digit and median abs error, releasing nothing |

P is the state's total booked power and k is 8.617333262e-5 eV/K. The wide fit ends at 125 C because the models are extrapolated past it. The ratio takes the narrow range because GIDL and subthreshold current share most states, so a single line over -40 C to 125 C is curved (R² 0.843 for isobufsrc_4 A=1 SLEEP=0 at ss).

The stage fails when a compared state misses the bound or can't be compared (its step rejected, its states row failed or missing, or build/states/CORNER.csv missing), and when a kit file can't be read. A rejected step at any other temperature is reported only. Nothing is written to Liberty. reports/temperature.md gives every figure with the run that made it, reports/plots/temperature_CELL.png plots log10 P against 1000/T with a gap at each rejected step, and build/temperature/steps.csv holds every step.

| process | one energy | 150 C ratio | rejected steps | falling | worst agreement | kit 100 C median |
| --- | --- | --- | --- | --- | --- | --- |
| tt 1.80 V | 1 of 22 (clkinvkapwr_2 A=0, 0.598 eV) | 1.049 to 1.349 | inputisolatch_1 D=0 SLEEP_B=0 Q=0 at -25 C, not converged in the sweep and level lost from both settle starts | none | −0.0058% at tt_025C_1v80, −0.0002% at tt_150C_1v80 | 94.8% |
| ss 1.60 V | 0 of 22 | 1.034 to 1.233 | none | none | −0.0033% at ss_n40C_1v60, −0.0001% at ss_150C_1v60 | 99.8% |
| ff 1.95 V | 1 of 22 (clkinvkapwr_2 A=0, 0.531 eV) | 0.980 to 1.296 | none | none | −0.0003% at ff_100C_1v95 and ff_150C_1v95 | 94.4% |

Two steps are measured from a settle start, both at tt: isobufsrc_4 A=0 SLEEP=1 at -40 C and inputiso1p_1 A=1 SLEEP=1 at -35 C. Every compared state agrees within 0.002 of its bound (`utdrip temperature`, run of 2026-12-20 at 11:33 UTC).
