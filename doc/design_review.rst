Design review
=============

The plan was reviewed once before any code was written, and a second set of cases was read from the plan later. This table keeps each finding with the case that fails, its severity, what was done and the test or run that covers it. Rows whose part is not built yet point to their row in signoff/pending. Findings made while building each later part follow under their own headings.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - At ss a doubled nfet length moves no state by more than 0.0007 pW, so a fault aimed at ss can't fail; special_nfet_01v8 has no model at L 0.30 um.
     - high
     - The proof runs at every characterised corner, released or not, and each [[fault]] names the corner, instance, vector and view that must fail. The unit fault is aimed at tt (clkinvkapwr_2 with A=1, instance bound) and the booking fault at ss (clkinvkapwr_2 with A=1, KAPWR view). The length fault doubles L of X0, the dominant off nfet_01v8 of clkinvkapwr_2 with A=0, in build/netlists and is caught at tt in the KAPWR view (0.410 pW written against 0.109 pW).
     - ``make proof`` at tt, ss and ff; ``signoff run signoff/lpflow.toml --only faults`` (unit_1000, kapwr_to_vpwr, when_inverted, length_doubled, least_greatest_swapped)
   * - 2
     - A corner that missed the kit median was dropped before the gate ran, so the gate could never fail.
     - high
     - Released corners are committed in utdrip.toml. ``make gates`` reads the kit median of every corner and fails on a released miss, on a left-out corner that now passes, on a left-out corner without its pending row, and on a pending row that does not give the measured median.
     - tests/test_gates.py; CI stage ``gates`` (six cells, 2026-12-20: tt 74.1%, ss 36.6%, ff 94.4%)
   * - 3
     - The latch's hold states keep two observations and fail.
     - high
     - Every observation of inputisolatch_1 starts from the named stored level: its storage nodes (found from the netlist's feedback loop) and Q are held and released, the other nodes held at a rail in the settles and left free in op, op_gmin and op_src. A lost level rejects the observation with that reason, and the inner nodes are screened with the currents. All six states pass at every corner; at ss the hold state D=0 SLEEP_B=0 Q=1 keeps 4 of 5 observations (op does not converge).
     - tests/test_latch.py; ``make states`` and reports/findings_CORNER.md (level kept per state)
   * - 4
     - Well current of KAPWR-fed devices was booked to VPWR.
     - high
     - The VPB current is split among the p-channel devices by bulk current and booked to the supply that feeds each stack, with a KCL check on the split. clkinvkapwr_2 books all its leakage to KAPWR and none to VPWR.
     - tests/test_booking.py; tests/test_hand.py (KAPWR 8.1214 pW against 8.1214 pW summed from three single-device runs, VPWR 0)
   * - 5
     - Rail views reported a cell's mean where the cell had no group.
     - high
     - The view builder removes cell_leakage_power and default_cell_leakage_power, keeps only its pin's groups with that pin made primary_power, and writes a zero-valued group for every legal state without a share. It refuses a view that keeps a fallback or misses a state.
     - tests/test_proof.py (isobufsrc_4 reads exactly 0 W in the KAPWR view in every vector; a planted cell_leakage_power, default_cell_leakage_power or foreign group is refused); reports/proof_CORNER.md
   * - 6
     - The monitor's fit window was empty at ff.
     - high
     - The gate sweeps from -0.5 V. The window is the longest run of steps within 10% of the steepest step above ten times the floor, the steepest being taken above the floor only. All 26 sweeps at ff fit, with windows of 15 to 110 points, and every sweep reaches 1 nA/um. 18 of the 78 sweeps at the three corners miss the fit limits (3 at tt, 15 at ss), most by a residual of 0.051 to 0.062 decade over windows of 86 to 133 points, and the VDD sweeps of the pfet_01v8 twins at ss by holding 11 points; each stands in the pending list with its fit figures.
     - ``make monitor``; reports/monitor_CORNER.md; tests/test_monitor.py (kink and flat sweeps, limits at 11 and 12 points, R2 0.999, 0.05 decade); pending ``utdrip:monitor:*``
   * - 7
     - gmin 1e-15 S set the smallest ss figures.
     - medium
     - gmin is chosen per corner by a study over 1e-15 to 1e-18 S in per-cell decks; 1e-18 S at every corner. Each state is also run at ten times gmin and a share that moves is marked as a gmin upper bound. KAPWR of clkinvkapwr_2 with A=0 at ss is the one such share (5.7e-18 W, ninefold at 1e-17 S).
     - reports/tolerance.md (``make study``); ``unresolved`` column of build/states/CORNER.csv; reports/findings_ss_n40C_1v60.md
   * - 8
     - The leaking device was named from [id] and [ibd] only, so an on nfet was named.
     - medium
     - [igidl], [igisl], [ibs] and [vth] are saved; the leaking device is the off device with the largest total. clkinvkapwr_2 with A=1 names a pfet_01v8_hvt at every corner.
     - tests/test_states.py; reports/findings_CORNER.md
   * - 9
     - Default abstol let a stepped point converge 51% low at ss.
     - medium
     - abstol is chosen by a tolerance study at ss on each observation and held at least three decades below the smallest resolved share. With inputiso1p_1 built that share is 8.55e-16 A, so abstol is 1e-19 A. The screening floor is 1e-21 A.
     - reports/tolerance.md; tests/test_study.py
   * - 10
     - OpenSTA does not read a missing state as zero.
     - medium
     - A cell with a failed state is not written at that corner, and the merge refuses a cell with no Liberty entry that is not listed as left out. The proof gives every legal state a counted group in each view, so no state falls back to the cell mean, and it fails when a configured cell has no characterisation file at a corner.
     - tests/test_writer.py; tests/test_proof.py; ``make proof``
   * - 11
     - At ss the instance bound is a flat 1 pW.
     - medium
     - The rail views carry the proof at ss with their 1 fW floor, and reports/proof_CORNER.md lists the states below the 1 pW instance floor (three of six at ss). The unit fault is aimed at tt. A share resolved in gmin is held to a 0.01 fW floor in its view. The KAPWR share of clkinvkapwr_2 with A=0 at ss (5.7e-06 pW) is a gmin upper bound and keeps the 1 fW floor, so a zero there would still pass.
     - reports/proof_ss_n40C_1v60.md; tests/test_proof.py (floors just inside and outside)
   * - 12
     - The plan's reason for the extracted netlist was wrong.
     - medium
     - The extracted netlist is characterised. The kit's plain netlist is run through the same states as a study and graded beside it. At ss the plain netlist reads clkinvkapwr_2 with A=0 5,590 times higher (0.032 pW against 5.7e-06 pW), and over the six cells its kit median is 22.5% against 36.6%; at tt the two agree within 1% to 32% (``make compare`` of 2026-12-20).
     - ``make plain``; reports/findings_CORNER.md, section Plain netlist study
   * - 13
     - Digit boundaries fell outside by rounding (1.1 against 1.0 graded 4 or 6).
     - low
     - Boundaries are compared with a relative tolerance of 1e-9.
     - tests/test_digit.py
   * - 14
     - The zero-gmin figure is not linear in gmin when an inner node moves. In a hold state of inputisolatch_1 at ss the pass node moved 1.240 to 1.279 V between gmin 1e-17 and 1e-18 S, and the pair gave an I0 33% low.
     - high
     - Every state records the largest move of any free node between the run at gmin and the run at ten times gmin. The findings give I0 = I(g) − (I(10g) − I(g)) / 9 beside an unresolved share only when that move is under 1 mV, and say "no zero-gmin figure" otherwise. inputisolatch_1 itself is not built.
     - tests/test_states.py (moves of 0.99 and 1.01 mV, I0 by hand, runs swapped); tests/test_hand.py::test_kapwr_share_at_ss (I0 of clkinvkapwr_2 with A=0 at ss within 5% of two single-device subthreshold currents); pending ``utdrip:stage:latch``

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The library that ships is never held to SPICE in OpenSTA. All groups of clkinvkapwr_2 are on KAPWR (backup_power), which OpenSTA drops, so A high and A low report the cell mean.
     - high
     - The proof reports what report_power gives on the written library (clkinvkapwr_2 reads its cell_leakage_power, 0.6156 pW at ss, in both states). Not built: holding an OpenSTA library with each state's total in one counted group, unmodified, to the instance bound.
     - reports/proof_CORNER.md, section What report_power leaves out; pending ``utdrip:proof:rules``
   * - R2
     - At ss the 0.2 fA screening floor was 56 times the KAPWR current of clkinvkapwr_2 with A=0 (3.6e-18 A), so it could not reject an observation 51% low.
     - high
     - Held for the screen and the split: with node 0 at the supply the power-pin currents resolve to about 1e-24 A, so both floors are now 1e-21 A. A rail share resolved in gmin is held to max(5%, 0.01 fW) in its view, and the specification's 1 fW floor stays for a share that is a gmin upper bound.
     - tests/test_screen.py; tests/test_booking.py; tests/test_proof.py::test_resolved_share_floor; ``make proof``
   * - R3
     - A cell that misses can't be left out: the merge includes it, and a cell with a failed state breaks the proof.
     - high
     - Left-out cells are committed per corner in utdrip.toml (``left_out``). The merge omits them and refuses a cell missing for any other reason; ``make gates`` fails when a left-out cell has no pending row. The proof still asks for every configured cell at every corner and fails without it; proving only the cells that are not left out is not built.
     - tests/test_writer.py; tests/test_gates.py; pending ``utdrip:proof:rules``

Findings while building the first slice
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - With node 0 at ground, I(VPB) of isobufsrc_4 at ss carried 3e-16 to 5e-16 A of roundoff from the 50 ohm body resistors, and the well split failed its 0.1% check on A=1, SLEEP=0 at every gmin.
     - high
     - Node 0 at the supply level (doc/method.md). The split now closes within 4e-24 A.
     - tests/test_booking.py; build/states/ss_n40C_1v60_observations.csv
   * - B2
     - Not every observation converges at one gmin at every corner. In the study of 2026-12-20 over six cells no candidate lets every observation converge at tt and ff (a held-low settle of inputisolatch_1 fails at each), and at ss only 1e-15 S does, where clkinvkapwr_2 with A=0 reads 895 times its figure at 1e-18 S.
     - medium
     - gmin is the lowest candidate at which every state passes its screen. reports/tolerance.md gives, per corner, the candidates at which every observation converged, those at which every state passed, and what each rule takes.
     - reports/tolerance.md; tests/test_study.py
   * - B3
     - ``option gmin=`` within a session changes only part of the circuit's gmin; the next operating points carried 27 gmin currents of the old value.
     - medium
     - The run at ten times gmin is a session of its own.
     - ``states`` runs the ten-times-gmin point in a session of its own per corner
   * - B4
     - ngspice 45 falls back to a transient op after failed stepping and prints currents far from the true point.
     - medium
     - Any stepping failure or transient-op message rejects the observation.
     - tests/test_spice_log.py on tests/fixtures/gmin_fail.log
   * - B5
     - A transient settle stopped with "timestep too small" at the release of the held nodes.
     - low
     - The settles are DC continuations from the held start.
     - ``make states`` (no settle fails for that reason)
   * - B6
     - signoff reads KAPWR of clkinvkapwr_2 with A=0 at ss as 4.163e-06 pW against our 5.722e-06 pW, a difference of 9.7e-19 A at 1.6 V. A supply current read with node 0 at ground is quantised at 2^-60 A (8.7e-19 A).
     - low
     - Not fixed: the figure is a gmin upper bound below what a ground-referenced supply current resolves. The item stands as a ``tool:`` row. A hand sum stands in: two drain junctions at 1.6 V times gmin plus the subthreshold currents of the two off nfets, each from a single-device deck, must give the written figure within 5%.
     - tests/test_hand.py::test_kapwr_share_at_ss; pending ``lpflow:arcs:...clkinvkapwr_2/ss_n40C_1v60/leakage/!A``
   * - B7
     - The written cells carried no input capacitance, so OpenSTA read 0 pF on every input.
     - medium
     - Input capacitance is measured by charge over swing at every corner and written as capacitance, rise_capacitance and fall_capacitance. A cell whose measurement fails is not written.
     - tests/test_capacitance.py (10 fF added reads back within 1%); signoff arcs, capacitance items at ss_n40C_1v60

Findings of the review of the first slice
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - The study's report always said that no candidate lets every observation converge at tt and ss, while its own table showed every observation converged at 1e-15 S at ss and at 1e-15 to 1e-17 S at tt.
     - medium
     - The report is built from the run: per corner it lists the candidates at which every observation converged and those at which every state passed its screen, names the rule that chose the gmin, and gives what the convergence rule would take. doc/method.md and row B2 follow the run of 2026-12-20.
     - tests/test_study.py::test_report_states_the_run; reports/tolerance.md
   * - S2
     - Two tolerance runs shared one run folder. 1e-18 / 10 is 1.0000000000000001e-19, so both it and 1e-19 were run and printed to one folder, and the two ngspice processes overwrote each other's logs. The abstol rows 1e-19 and 1e-21 read inf with 30 observations skipped.
     - high
     - Tolerance values are kept once by their printed value. A session holds its run folder under a lock and a second job given the same folder fails. A log block that is missing, cut short or repeated is an error that stops the stage rather than a point that did not converge. The rerun study shows every abstol row with 6 observations not converged in both, as at the other settings.
     - tests/test_spice_log.py::test_two_jobs_one_folder; tests/test_study.py::test_tolerance_runs_once_by_printed_value; tests/test_states.py (missing, cut and repeated blocks)
   * - S3
     - The tool row for clkinvkapwr_2 with A=0 at ss gave the difference as 1.6e-18 A, where it is 1.56e-18 W or 9.7e-19 A, and its stand-in check compared our decks with themselves.
     - medium
     - The row gives the corrected figures and the 2^-60 A quantisation. The stand-in is a hand sum from single-device decks (2 × 1e-18 S × 1.6 V plus two subthreshold currents of 1.83e-19 A), which gives 5.704e-18 W against the written 5.722e-18 W.
     - tests/test_hand.py::test_kapwr_share_at_ss

Findings while building inputiso1p_1 and isobufsrckapwr_16
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - The plan's list of files for the FET-only model file was short: without the resistor and capacitor parameter files models_global stops with "Undefined parameter [sw_rdp]" (finding 17 of the plan's review).
     - low
     - ``make models`` keeps every parameter file of the section, models_global, models_fet and the discrete corner file, and fails naming a model a netlist asks for that the kept files do not define.
     - ``make loadcheck`` in CI (reports/model_load.md: 19,722 values of the six cells at ss, largest relative difference 0); tests/test_models.py
   * - C1
     - With the FET-only load the states session of isobufsrckapwr_16 still took 6.8 s, 2.8 s of it reading the last sweep point of the settles through ``length()``, so the stage missed a fivefold gain over the whole section.
     - low
     - The settles read the last point by a literal index, and v(hold) is printed at that index and must read 0 V, so a sweep of another length is rejected rather than read at the wrong point.
     - tests/test_states.py::test_settle_read_before_the_end_of_the_release; reports/ci_time.md (states stage with both loads)
   * - C2
     - A netlist cut before its ``.ends`` was read as a whole cell.
     - medium
     - The parser refuses a subcircuit without ``.ends``.
     - tests/test_models.py::test_garbled_netlist_fails
   * - C3
     - The KAPWR-to-VPWR fault wrote a second VPWR group for every state of isobufsrckapwr_16, which draws from both supplies, so the view builder refused the library and the proof failed without naming a view.
     - medium
     - The planted patch adds the KAPWR share to the VPWR group of the same state, as a booking error would. The view builder still refuses a state with two groups on one pin.
     - ``signoff run signoff/lpflow.toml --only faults`` (kapwr_to_vpwr); a copy with the earlier patch, where the view builder refused isobufsrckapwr_16 at all three corners
   * - C4
     - isobufsrckapwr_16 takes its A input from VPWR but SLEEP and X from KAPWR, which one signal supply per cell could not write.
     - medium
     - A cell may name the supply of single pins (``pin_power``) and its always-on pins (``always_on_pins``); a pin or supply that the cell lacks is refused.
     - tests/test_writer.py::test_pins_on_kapwr_are_written_always_on; signoff logic and arcs at ss

Findings while building inputisolatch_1
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - In the latch at ss VPWR itself carries 7e-18 A beside 9e-13 A in the well. Tightening reltol from 1e-3 to 1e-4 moved it by 11%, so the tolerance study chose no reltol although no booked figure moved by 0.02%.
     - medium
     - The study judges each observation's booked figures (power per supply pin and the total), which is what the library carries, and reports the raw pin currents beside them.
     - tests/test_study.py::test_verdict_on_booked_figures; reports/tolerance.md
   * - D2
     - With every instance in one reference session, the latch's failing op at ss rejected the observations of all five instances in that vector, and the proof read no SPICE figure for them.
     - high
     - The reference runs one session per instance and corner.
     - ``make proof`` (90 checks per corner, none missed)
   * - D3
     - set_case_analysis on the latch's output port did not reach its `when` conditions, so OpenSTA gave the latch one figure in every vector.
     - high
     - The proof sets a stored output on the cell's own Q pin.
     - ``make proof``; reports/proof_CORNER.md
   * - D4
     - A configuration path given relative to the working folder made the generated model file path relative too, and ngspice, run in its own folder, could not find it.
     - low
     - The model file path is resolved to an absolute path.
     - tests/test_models.py::test_model_file_is_absolute_from_a_relative_configuration

Findings while building lsbuf_lh_isowell_tap_1
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - Every cell was required to have a VNB port, and the level shifter has none.
     - medium
     - A well pin may be missing when every body of that polarity sits on a rail; a body on no pg pin is refused.
     - tests/test_shifter.py::test_pins_and_wells; tests/test_shifter.py::test_body_off_the_rails_is_refused
   * - E2
     - The VPB split summed the bulk current of every pfet, so X10 in its LOWLVPWR well would have failed the KCL check against I(VPB) or been booked as well current.
     - high
     - Only devices whose body is VPB share the VPB current; X10's well current is drawn from LOWLVPWR and booked there.
     - tests/test_hand.py::test_lowlvpwr_share_of_the_shifter (2.7078e-12 W by hand and from the states)
   * - E3
     - Every input 1 was driven at VPWR, and every pin's power taken at VDD, which the low-supply study can't use.
     - medium
     - A 1 is driven at the level of the input's own supply and every pin's power is taken at its own level.
     - tests/test_shifter.py::test_input_driven_at_lowlvpwr; tests/test_shifter.py::test_output_judged_against_vpwr

Findings on the device monitor
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 15
     - The monitor asked for device sizes that have no model bin, which aborts the whole session.
     - medium
     - The device list is read from the netlists and checked against the size bins of every binned subcircuit the section loads before the session. A cell's device with no bin fails the stage with the device named; the twin nfet_01v8 at W 0.36 um has none and is left out with that reason in the report.
     - tests/test_monitor.py::test_size_bins and ::test_missing_bin_aborts_ngspice; reports/monitor_CORNER.md, section Left out
   * - 16
     - The monitor's budget could not be met once the states use the FET-only model file.
     - low
     - The monitor loads the whole library once per corner and is held against three bare whole-library loads: on two cores its three sessions took 20.8 s of wall time against 18.8 s for the bare loads, a ratio of 1.11.
     - ``utdrip monitor --budget``; reports/ci_time.md
   * - G1
     - At ss the drain branch of an off nfet_01v8 carries the gmin current of its drain junction (1.6e-18 A at 1e-18 S against a channel of 1.8e-19 A) and is quantised at 2^-60 A, so it can't give Ioff.
     - high
     - Ioff is the source-terminal current with source and bulk at node 0. The drain current for the fits is minus the source and bulk currents. A GIDL figure of which 0.9 gmin × VDD is more than 5% is marked a gmin upper bound (every n-channel device at ss).
     - tests/test_monitor.py::test_ioff_against_a_single_device_deck (1.8264e-19 A from both); reports/monitor_ss_n40C_1v60.md
   * - G2
     - At the states' solver settings (reltol 1e-3, abstol 1e-19) the monitor read the Ioff of nfet_01v8 at ss 1.7% under a single-device deck.
     - medium
     - The monitor runs at reltol 1e-4, vntol 1e-9 and abstol 1e-24, three decades under the smallest channel current it reads; no figure moves by 0.1% at 1e-25.
     - tests/test_monitor.py::test_ioff_against_a_single_device_deck
   * - G3
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told otherwise, so every comparison of a current or power under 1 pW passed whatever the value, the hand sums of tests/test_hand.py among them.
     - high
     - Every approx of a current or power in the tests gives ``abs=0`` and a relative tolerance. The hand sums, the proof's view tests and the monitor's second simulation pass with it; the monitor's Ioff was the one comparison it caught, at 1.7% (G2). Four absolute bounds are deliberate: the capacitance of the pull-down case within its own size in fF (tests/test_capacitance.py), DIBL within one sweep step (tests/test_monitor.py), the monitor window's edges within 1e-9 V, and the reference's rail shares against the states run within max(5%, 1 fW), the view bound of the proof (tests/test_reference.py).
     - the test suite

Findings while building the library check
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - cell_leakage_power and the least and greatest states were taken from the state totals, which hold the VPB current as measured, while the groups hold the booked shares, whose sum differs by the split's KCL error. Six of the ff cells carried a cell_leakage_power up to 9e-6 above the mean of their groups.
     - low
     - The writer takes cell_leakage_power and the least and greatest states from the groups it writes, and ``make libcheck`` holds every written cell to its own groups.
     - ``make libcheck``; tests/test_libcheck.py; the least_greatest_swapped fault

Findings while mapping with Yosys
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - ABC maps with no library of fewer than three gate classes ("Library with only 2 cell classes cannot be used") and crashed ("failed with status B") on one of an inverter, an AND-NOT and an OR alone.
     - low
     - No fix in the project: the written libraries hold six cells. A library that ABC refuses fails the check; the test library carries a buffer as well.
     - tests/test_mapping.py; ``make mapcheck``

Findings of the review of the six-cell landing
----------------------------------------------

Rows M1 and P1 are the two faults found in the landed code. Rows 18 to 22 are the findings of the third round of the plan's review, with the fix each received here.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The monitor's SS window (local slope within 10% of the best, longest run) spanned 6 to 10 decades and was fitted on the drain current. 13 clean sweeps failed the 0.05 decade limit on arithmetic alone and 5 pfet_01v8 sweeps at ss were fits of a 2.4e-13 A floor, while a sweep bending from 80 to 160 mV/dec passed on its steep half, and SLOPE_SPREAD = 0.5 failed no test.
     - high
     - SS is fitted on the source current over the two decades of channel current that end at the lower of Ioff and 1 nA/um × W, found downward from Vgs = 0. The sweep starts at -1.0 V and a window that meets the start fails. 75 of the 78 sweeps fit. The three that do not are pfet_01v8 at VDD drain bias (W 0.79 and 1 um at tt, W 1 um at ff), whose slope moves from about 90 to 125 mV/dec within two decades under Ioff, and they stand in signoff/pending with their fits.
     - tests/test_monitor.py (bend.csv fails, floor.csv fits on the source current, start.csv fails, flat.csv fails; window edges and the lower of the two tops in both orders); ``make monitor``, 2026-12-20
   * - C10
     - The proof's reference did not converge for three cell-states at the new corners: the release of inputisolatch_1 with D=0 SLEEP_B=0 Q=1 with node 0 at the supply at ss_n40C_1v35 (in its cell's session and alone), and the operating points with node 0 at ground of clkinvkapwr_16 with A=0 and clkbufkapwr_16 with A=1 at ss_n40C_1v76. With abstol 1e-16 the second converges; the reference's abstol was not changed.
     - medium
     - Each of the three cells is left out at its corner by name, with the reason, so the proof and the written library drop it there; the latch's row stands in signoff/pending under lpflow, and the two KAPWR cells are named in the section's corner row. Leaving the latch out took the named library at ss_n40C_1v35 from 43.4% to 65.1%, so it is left out there.
     - ``make proof`` of 2026-12-21 (every check passed at 19 corners after the three were left out)
   * - C11
     - A cell left out at a corner by name still counted its passing states in its library's kit median, so a library was judged on states it would not hold.
     - medium
     - The library median takes the cells the corner keeps; a left-out cell is graded and listed with its reason beside its own median. This moved the section at ss_n40C_1v60 from 97.7% to 96.6%.
     - tests/test_compare.py::test_cell_left_out_by_name_stays_out_of_its_library_median
   * - C12
     - compare read each kit file whole, 428 cells in about 130 MB, for the 34 it grades, and ran its corners one after another: 25 s of CPU a corner, about 240 s on two cores for 19 corners.
     - low
     - The kit reader cuts the file to the library header and the wanted cells' groups, skipping quoted strings and comments, before liberty-parser reads it (2.6 s against 13.7 s for the tt file), and compare runs its corners in a process pool.
     - tests/test_kit.py::test_cut_file_reads_as_the_whole, ::test_shipped_file_cut_reads_as_the_whole (every group of the 34 cells at ss_n40C_1v28 equal to the whole file's), ::test_cut_of_an_unclosed_cell_fails
   * - P1
     - The proof's reference was built by the states' own deck builder and read by its measurement, so STA and SPICE agreed to Liberty's rounding and a fault in the deck builder reached both.
     - high
     - The reference is the proof's own: its own deck template and code, built from proof/lpflow_cells.v, one session per cell and vector from build/extracted, node 0 at ground, the total from the ground side, each rail from its source and its VPB share from the saved device bulk currents. It imports nothing from the states run. Each view is held to the reference's rail within max(5%, 1 fW) besides the states' booking. A sixth fault (sleep_mislabelled) drives SLEEP of inputiso1p_1 low in A=0 SLEEP=1 in the states deck builder and is caught by the VPWR view against the reference at ss.
     - tests/test_reference.py (imports, readings just past each limit, the latch without its hold, three states against a states run); ``make proof`` at tt, ss and ff; ``signoff run signoff/lpflow.toml`` (sleep_mislabelled)
   * - 18
     - The monitor's 18 listed misses were arithmetic and a truly bending sweep passed.
     - high
     - As M1.
     - as M1
   * - 19
     - The reference used the states' deck builder, so a deck-builder fault reached both sides.
     - high
     - As P1.
     - as P1
   * - 20
     - The reference deck with node 0 at ground does not converge for six cells at ss, and ``.nodeset`` does not keep the latch's level.
     - high
     - One session per cell and vector. The latch's stored level (Q and the gate of its output inverter) is held by a conductance that a DC sweep releases in 16 steps to exactly zero, and Q is checked at the last point. A plain ``op`` after the sweep starts afresh and lost Q = 0, so it is not used. The reference's settings are its own (abstol 1e-17 A, itl2 500): at abstol 1e-18 and 1e-19 A the release restarted gmin stepping and the latch lost its level at ss. All 108 sessions converge with every output at its level.
     - tests/test_reference.py::test_hold_keeps_the_stored_level (without the hold one of the two hold states fails its Q check); ``make proof``
   * - 21
     - At ss a state written at 300 times its figure (inputiso1p_1 A=0 SLEEP=1 at the figure of SLEEP low) passes the 1 pW instance floor and a view held to the same split.
     - high
     - Each view is held to the reference's own reading of its rail within max(5%, 1 fW). The example of the finding, SLEEP at 80% of its level, moved the ss figure by 0.41 fW (under the floor) and was refused by the states' own well split at tt and ff, so the fault drives SLEEP low with the output checked against the driven level, which no check of the states run sees (4.104e-13 W written against 1.368e-15 W).
     - tests/test_reference.py::test_state_under_the_floor_fails_only_against_the_reference; the sleep_mislabelled fault
   * - 22
     - The steepest point of the channel current follows noise deep below threshold, so a window placed there met the sweep's end.
     - medium-high
     - The window is placed by current level (M1) and a window that meets the sweep's start fails.
     - tests/test_monitor.py (start.csv); ``make monitor``


Findings while building the corners past 125 C
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - At ff_150C_1v95 six states failed the well split, Σ device bulk currents against I(VPB), by 0.12% to 0.25% (clkinvkapwr_2 with A high: 1.1445e-10 A against 1.1459e-10 A). The booking left out impact ionisation, 4.5e-14 A in each on pfet_01v8_hvt there.
     - medium
     - [isub] is saved and counted in the bulk current of the states run and of the proof's reference. Every state passes at every corner.
     - tests/test_booking.py::test_impact_ionisation_is_drawn_from_the_well (the split closes with isub and fails without it); ``make states`` at six corners
   * - T2
     - With [isub] saved, the six-cell resolution deck named 1,071 probes on one ``save`` line. ngspice answered "save: too many args", saved no device probe and every resolution block failed with "indexing a scalar".
     - medium
     - The decks save a hundred names to a line after ``save all``.
     - tests/test_states.py::test_resolution_deck_saves_every_probe_in_short_lines; ``make states``
   * - T3
     - The kit ships no table at 150 C. The comparator and the gates needed a kit median at every corner, so a hot corner could neither be graded nor released.
     - medium
     - A corner is set ``shipped = false`` in utdrip.toml. Its findings say in one line that no kit median applies and list the measured states, and it is released on its own measurements. ``make gates`` fails when the kit has a table at such a corner, when its findings were graded after all, and when it stands as left out; the configuration refuses one set as left out.
     - tests/test_gates.py (corners without a shipped table); tests/test_compare.py::test_corner_without_table_is_measured_not_graded; ``make gates``
   * - T4
     - Every figure past 125 C is a model extrapolation, and a reader of the written library or a report could take it for a characterised figure.
     - medium
     - The configuration marks a corner above 125 C as extrapolated from its temperature. The written library carries a library-level ``comment``, and the findings, monitor and proof reports say so in the heading. OpenSTA and Yosys read the libraries without a message.
     - tests/test_writer.py::test_extrapolated_corner_says_so_at_library_level; ``make mapcheck``; ``signoff run signoff/lpflow-hot.toml`` (SIGNOFF PASS, 2026-12-20)
   * - 23
     - A latch hold state at ss (D=0 SLEEP_B=0, Q named 1) read Q = 0 V at -40 and -35 C and 1.6 V from -30 C on with no message, so an unchecked sweep mixed two states. One Arrhenius line over -40 to 125 C reached R² 0.843 (isobufsrc_4 A=1 SLEEP=0, ss) and put the 150 C ratio at 8.31.
     - medium-high
     - ``make temperature`` sweeps each process from 175 C down to -40 C. The latch is held and released at its named level at every step, and every step is checked and booked as an observation of the states stage is. A sweep whose block reports a convergence message is halved down to single steps, and a step still rejected is measured again alone from the states stage's settle starts; one rejected from every start is named. The energy is given only at R² ≥ 0.99 (2 of 66 states), and the 150 C ratio comes from a fit over 100 to 125 C (0.98 to 1.35). The sweep agrees with the states stage within max(5%, 0.01 fW) at every compared corner, the ss hold state at -40 C from its settle start.
     - tests/test_temperature.py (a fit of three points of known energy, the R² gate either side of 0.99, the 150 C ratio by hand, a non-converged step rejected there and kept elsewhere, the step measured again from a settle start against a states run, agreement either side of the bound, missing or garbled data); ``make temperature`` (reports/temperature.md)

Findings while building the kit disagreement study
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 24
     - The label search found a mislabelling in correctly labelled data: the signed error cannot fall below -100%, so with shipped = 14 × measured the median fell from 92.9% as labelled to 50.1% with A inverted in clkinvkapwr_2.
     - medium
     - The search scores abs(log10(utdrip / shipped)) after dividing out the cell's common ratio, so a scale alone changes no score, and reports a relabelling only when it beats the labels as shipped by more than the largest gain found in 200 seeded draws of correctly labelled data.
     - tests/test_labels.py (the inversion found, nothing on right labels at 1 and 14 times, ties and unequal scores in both orders); ``make compare``
   * - L1
     - The noise of the correctly labelled draws, sized by the plain standard deviation of the ss residuals, was 0.84 decade, set by clkinvkapwr_2 and inputiso1p_1 A high, which the kit gets wholly wrong. At that size the draws gained up to 0.54 decade and no relabelling could pass.
     - medium
     - The spread is 1.4826 × the median abs residual, a robust standard deviation (0.33 decade at ss).
     - tests/test_labels.py::test_spread_by_hand (an outlier does not move it)

Findings while building the hdll twins
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - The hdll twins share two corner names with the hd cells (tt_025C_1v80, ff_100C_1v95), and every stage wrote to build/ and reports/ by corner name, so one library's states, findings and proof would overwrite the other's.
     - high
     - The twins have a configuration of their own (utdrip-hdll.toml), and UTDRIP_CONFIG, UTDRIP_BUILD and UTDRIP_REPORTS point every stage at it and at build/hdll and reports/hdll. ``make hdll`` sets them. The written library's name, the proof netlist and vectors, the Yosys wrapper and the signoff configuration come from the configuration.
     - ``make hdll``; ``make all`` (both libraries side by side)
   * - W2
     - At ss_n40C_1v44 the kit ships no leakage_power group and a cell_leakage_power of 0 for both twins. The kit reader stopped on such a cell, and an empty median would have stopped the comparator or, read as zero, released the corner.
     - high
     - Such a cell's states are listed as ungraded with the reason. A corner where nothing can be graded has no kit median, its findings say so, and ``make gates`` fails when it is released and when it has no pending row. A corner whose own states fail is still an error.
     - tests/test_kit.py (a cell without a group, the shipped hdll ss table); tests/test_compare.py::test_cell_without_shipped_state_is_listed_ungraded; tests/test_gates.py (nothing graded); ``make hdll-gates``
   * - W3
     - The hdll kit ships its tables gzipped.
     - medium
     - The kit reader opens .lib.gz through gzip, and a truncated or garbled file fails with its name.
     - tests/test_kit.py (gzip read, truncated and garbled files)
   * - W4
     - ABC maps with no library of fewer than three cell classes, and the hdll library has two.
     - medium
     - A library too small for ABC is mapped through Yosys's own gates: each two-input cell is matched to the gate its function is, ``abc -g`` maps onto those gates alone, and ``techmap`` puts the cells in. A left-out corner is mapped on its combined characterisation files.
     - tests/test_mapping.py::test_two_cells_are_mapped_as_the_gates_they_are; ``make hdll-mapcheck``
   * - W5
     - No hdll corner is released, so signoff/lpflow-hdll.toml names no lib, and ``signoff run`` stops the logic, liberty, arcs and reference checks with "no [[corner]] has a lib" instead of listing each corner as CORNER/present.
     - medium
     - Four ``tool:`` rows in signoff/pending, with ``make hdll-libcheck``, ``hdll-mapcheck`` and ``hdll-proof`` on the characterisation library of every hdll corner standing in. The fault hdll_sleep_inverted, aimed at isobufsrc_4 of hdll, fails the proof at tt on its own item.
     - ``signoff run signoff/lpflow-hdll.toml`` (SIGNOFF OPEN, faults 1 of 1)

Findings of the review of the next release
------------------------------------------

Rows R1 to R3 are the three weaknesses the review of the next release named. R4 to R6 were found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The temperature study had grown to one module of 878 lines with a 160-line ``write_report``, and it built its decks and judged its readings through the states stage's internals (free_nodes, printed_names, deck_instance, a hand-built log block passed to Cellview.observe).
     - low
     - A package src/utdrip/temperature/ with one module each for the sweep decks and their reading, the fits and the 150 C ratio, the agreement with the states stage, the kit's 100 C grading, and the report, one function a section. The states stage offers ``place_alone`` (free nodes, printed names, deck instance, tolerances and holds of one placed cell) and ``Cellview.judge`` (a reading checked and booked as an observation). Crossing temperatures stay in the comparator, which reads the steps table. Behaviour is unchanged.
     - reports/temperature.md and reports/hdll/temperature.md made by the old and the new code from one build (run of 2026-12-20) differ only in the run line and the wall time; steps.csv and the plots are byte-identical; tests/test_temperature.py; tests/test_states.py::test_reading_judged_as_an_observation
   * - R2
     - The well split's 0.1% bound equalled the states' reltol of 1e-3, and the reference's 0.5% KCL checks stood only five times above its reltol of 1e-3, so either could judge the solver's own tolerance. A temperature test run saw a fresh start miss the split by 0.15%.
     - medium-high
     - The configuration loader refuses a bound under ten times the reltol of the runs it judges (the well split and the observation range against [solver], the KCL checks against [reference]) and names both figures. reltol is 1e-4 in both, and the study offers only reltol steps that keep the rule. At reltol 1e-4 the release sweeps and one hdll operating point needed more Newton iterations, so the states and study decks set itl1 = 500 and, where they release a stored level, itl2 = 2000; the temperature study sets itl1 = 500, itl2 = 500 and 10000 for the latch; the reference sets itl1 = 500 and itl2 = 2000. Against the figures at reltol 1e-3 the written figures moved by at most 0.0048% (VPWR of inputiso1p_1 with A=0 and SLEEP=1 at ss) and, for the hdll twins, 0.0032% (VPWR of isobufsrc_4 with A=1 and SLEEP=1 at ss_n40C_1v44), under the study's 0.5%. A settle that fails costs more under a higher limit, so only the decks that need it take one; reports/ci_time.md gives the states stage before and after.
     - tests/test_config.py (just past ten times on both sides, the two figures swapped, each bound against its own runs); tests/test_study.py::test_study_offers_only_reltol_under_the_bounds; ``make study`` (reltol 1e-4 chosen); reports/ci_time.md, section Solver tolerance
   * - R3
     - ``option noopiter`` was thought to have no effect in ngspice 45, so op_gmin might not step gmin.
     - medium
     - Measured: for an operating point noopiter sends ngspice straight to dynamic gmin stepping (isobufsrc_4 at ss, 45 to 78 iterations against 8 to 31 without, every block logging completed stepping). The states stage rejects an op_gmin operating point whose log shows no completed stepping. doc/method.md, section Gmin stepping, gives the table.
     - tests/test_gmin_stepping.py::test_op_gmin_steps_gmin (a real deck; fails with the option removed); tests/test_states.py::test_op_gmin_without_gmin_stepping_is_rejected; tests/test_spice_log.py::test_gmin_stepping_read
   * - R4
     - In a release sweep, which every observation of inputisolatch_1 is, noopiter and ``gminsteps=0`` have no effect, because ngspice steps only at a sweep point whose Newton iteration fails. The latch's op_gmin and op_src print exactly the values of its op, so a latch state can meet the screen's three observations with three copies of one solution. At reltol 1e-3 D=0 SLEEP_B=1 Q=0 at ss passed so, its two settles 2.4% to 2.7% below the copies; at reltol 1e-4 the settles lie 0.6% and 1.8% below and all five are kept.
     - medium
     - None yet. An op ahead of the sweep is stepped, but the sweep solves its first point afresh, and stepped shunts moved the other observations by up to 2.6%. The plan's held start, every free node held at the stepped result and released, lost Q at ss in D=0 SLEEP_B=0 Q=1, and fixed-count stepping failed more often. A seeded release (the held op stepped, the other free nodes set to its result through 1 Mohm seed switches and released ahead of the stored levels) logged completed stepping in every accepted op_gmin and op_src, kept every state at the five other corners and moved no figure by more than 2e-5 %. At ss_n40C_1v60 source stepping stalled at 0.9% to 1.3% of the supply in all six states, and two states failed their screen (D=0 SLEEP_B=0 Q=0 with VPWR at 1.045e-17 A in op, 1.054e-17 A in op_gmin and 9.27e-18 A in the settles, and D=0 SLEEP_B=0 Q=1 with only its two settles). Shunts during the held op let source stepping complete at ss but pulled the floating nodes to VPWR. The row utdrip:states:lpflow_inputisolatch_1/stepped in signoff/pending keeps it open.
     - tests/test_gmin_stepping.py::test_latch_release_is_not_gmin_stepped; listed misses test_unstepped_latch_observation_is_rejected and test_three_copies_do_not_meet_the_screen
   * - R5
     - The lock now names all 34 lpflow cells, but the hot corners are judged by signoff/lpflow-hot.toml, whose locked list keeps six. ``make gates`` read every corner against the lpflow list and asked for 28 rows at each hot corner that signoff never reads.
     - medium
     - A corner may name the signoff configuration that judges it (``signoff`` in its [[corner]] entry), and the gates read that configuration's locked list and its row names. Every unbuilt cell has a row at ss_n40C_1v60 naming the family that builds it, and each of the seven new hdll twins a row under lpflow-hdll.
     - tests/test_gates.py::test_corner_judged_by_its_own_signoff; ``make gates``; ``signoff run signoff/lpflow.toml`` (SIGNOFF OPEN with the 28 rows)
   * - R6
     - A held-low settle of inputisolatch_1 that fails its release ran ngspice's fallbacks (gmin and source stepping, then a transient op) at every later sweep point, because the transient op reports success. At tt the three such settles took most of the latch's 61.8 s session, and all of them were rejected.
     - medium
     - Decks that release a stored level switch the transient op off, so the sweep stops at its first failed point. Gmin and source stepping stay, because three accepted observations come from them; a failed settle is bounded to one point's fallbacks, not to a configured count of steps. Every observation kept its status and every written figure was unchanged (largest move 0%, hd and hdll). The latch's states session at tt took 9.1 s against 61.8 s. ``make study`` rewrote reports/tolerance.md unchanged, and the latch's 39 study sessions took 222 s against 559 s.
     - tests/test_gmin_stepping.py::test_failed_settle_stops_at_its_point (a real deck at tt); ``make states`` and ``make hdll-states`` against the tables before

Findings of the fifth round: two libraries per corner
-----------------------------------------------------

The specification states its kit-median gate over its own six cells, and the other 28 cells of the section are our addition. Each corner now writes two libraries, named and section, each graded and released on its own kit median. Rows 30, 31, 32 and 34 are the findings of the fifth round of the plan's review that this change answers. Finding 33 belongs to the CI cost repair.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 30
     - ABC can't map a set of cells without both an inverter and a buffer: the nine hdll twins, the hdll section library, and the hd named library without clkinvkapwr_2 all crashed in ``&nf`` (status B). mapcheck took the ABC route for any library of three cells or more.
     - high
     - mapcheck maps the wrapper once per corner with every library written there read together (``abc -liberty`` once per file), or the combined characterisation library where none is released. ``abc -liberty`` is used only when the cells read hold an inverter and a buffer by their functions. Otherwise each two-input cell is matched to the Yosys gate its function is, and an inverter cell to ABC's own NOT gate, ``abc -g`` maps onto those gates and ``techmap`` puts the cells in.
     - tests/test_mapping.py::test_set_without_a_buffer_takes_the_gate_route, ::test_two_libraries_of_a_corner_mapped_together, ::test_abc_only_with_an_inverter_and_a_buffer, ::test_gate_list_short_of_the_wrapper_fails; ``make mapcheck`` and ``make hdll-mapcheck``
   * - 31
     - With one library of a corner left out, the proof's unmodified reading (what report_power keeps) read the written library, which holds only the released cells. OpenSTA made every other proof instance a black box at 0 W, and the proof failed on its message.
     - high
     - The unmodified reading comes from the combined characterisation library at every corner, released or not. It holds every cell characterised there, with the same groups as the written libraries. The pending row utdrip:proof:rules, whose two rules (the written library itself held to the instance bound, and a proof of the released cells alone) the plan no longer asks for, is removed. The unmodified instance bound of the VPWRIN shifters comes with that family.
     - tests/test_proof.py::test_unmodified_reading_holds_every_instance_where_one_library_is_left_out; ``make proof``
   * - 32
     - A kit figure of 0 divides by zero: every hdll twin at ss_n40C_1v44 ships cell_leakage_power 0, and ``grade.digit`` raises on a shipped value that is not positive.
     - medium
     - Only a positive kit figure is graded. A state whose shipped groups add up to 0 is listed ungraded with the figure as a kit finding. A library with no positive figure at a corner has no kit median and is left out on that reason, and a library whose own states fail still stops the comparator.
     - tests/test_compare.py::test_zero_kit_figure_is_a_finding_not_graded, ::test_library_with_only_zero_kit_figures_has_no_median, ::test_library_whose_states_all_fail_is_an_error
   * - 34
     - The hot corners can't hold an empty section library or the proof netlist of the whole section: mapcheck and libcheck refuse an empty library, and combining a 34-cell proof list at a hot corner stops on the first cell not characterised there.
     - medium-low
     - A corner's ``release`` table names the libraries characterised there. A library is written only where it is characterised and released with a cell built, and the loader refuses a release of a library with no cell built. The hot corners characterise the named library alone and have a proof netlist and vectors of their own (proof/hot_cells.v and proof/hot_vectors.csv). The proof checks its netlist against the cells characterised at the corner.
     - tests/test_writer.py::test_hot_corner_writes_no_section_library; tests/test_config.py::test_library_with_no_cell_built_is_never_released, ::test_hot_corners_characterise_the_named_library_alone; tests/test_proof.py::test_hot_netlist_holds_the_cells_characterised_there
   * - L1
     - A cell listed in two libraries, or configured and in none, would be graded in the wrong population or in none, and a library could be left out or released on the wrong states.
     - medium
     - Membership is by name in [libraries] of each configuration, before a cell is measured. The loader refuses a cell in both libraries, a configured cell in neither and a library with no cell listed.
     - tests/test_config.py::test_cell_in_both_libraries_is_refused, ::test_cell_in_neither_library_is_refused, ::test_library_with_no_cell_is_refused
   * - L2
     - A signoff configuration that names a written library by glob, a file that was not written, or a library that is left out would either stop signoff's whole liberty check or sign off a library that utdrip.toml leaves out.
     - medium
     - ``make gates`` holds each [[corner]] lib list of the signoff configuration that judges the corner to the files of the libraries released there, by name, and fails on a glob, a missing file, a file of a library not released and a released library not listed.
     - tests/test_gates.py::test_signoff_names_a_missing_library, ::test_signoff_lib_list_against_the_release, ::test_signoff_lists_a_left_out_corner

Findings of the fifth round: the latch's cost
---------------------------------------------

Finding 33 of the fifth round of the plan's review, with the fix it received here. Rows R4 and R6 above carry the latch's own repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 33
     - Fault copies proved every corner and two of them reran the whole states stage. With the whole section each proof is about 720 reference sessions, and signoff runs one per fault.
     - medium
     - ``make states`` and ``make proof`` take CELLS and CORNERS. The states of the named cells are written over their rows of the last run, every other cell's rows kept in configuration order, and a table whose columns differ from the stage's fails. Each [[fault]] of signoff/lpflow.toml and lpflow-hdll.toml proves only the corner its item names, and length_doubled and sleep_mislabelled rerun the states of the one cell and corner they damage.
     - tests/test_states.py::test_one_cell_rerun_keeps_the_other_cells, ::test_one_cell_rerun_over_a_garbled_table_fails; ``signoff run signoff/lpflow.toml`` (faults 6 of 6, 60 s with the clean copy on 2 cores, reports/ci_time.md)

Findings while building the level shifters
------------------------------------------

Rows 25, 26 and 28 are the findings of the fourth round of the plan's review that the level-shifter family answers. Rows V1 to V4 were found while building it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 25
     - lsbuf_lh_isowell_4 can't be extracted (``signoff extract`` stops with the VGND port open), and the kit's SPICE leaves its lower VGND rail as the floating net a_424_82#, so its output does not reach its levels.
     - high
     - The cell's [[cell]] entry in signoff/lpflow.toml sets ``joined = ["VGND"]`` and a schematic of our own, schematics/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.spice, written by schematics/join_vgnd.py from the kit's SPICE with a_424_82# (nine terminals) named VGND. The extraction matches it, and the cell's figures equal those of lsbuf_lh_isowell_tap_4. The findings list the nets of each kit netlist that the layout does not have, and a_424_82# of this cell is the only one. Its plain netlist fails its states in the plain study, with X at 0.49 V and 1.55 V at tt.
     - ``make netlists``; tests/test_shifters.py::test_kit_open_rail_found; reports/findings_tt_025C_1v80.md, section Kit netlists against the layout
   * - 26
     - The hot configuration's locked list keeps six cells while its libraries would hold every cell built.
     - high
     - Each corner's ``release`` table names the libraries characterised there, and the states, capacitance, writer, comparator and proof take the cells of those libraries alone. The 150 C corners characterise the named library, so they hold the six cells and their locked list stays as it is.
     - tests/test_config.py::test_hot_corners_characterise_the_named_library_alone; ``make states`` (six cells at each 150 C corner, twelve at tt, ss and ff); ``signoff run signoff/lpflow-hot.toml`` (SIGNOFF PASS)
   * - 28
     - The CI estimate left out stages that grow with cells: two fault copies reran the whole states stage, and the studies, loadcheck and the hdll studies ran on every cell.
     - medium-high
     - The studies run on the sample of [sample] in each configuration (the six named cells and lsbuf_lh_hl_isowell_tap_1), and ``make all`` runs them on every cell. A fault copy reruns the states of the one cell and corner it damages and proves the corner its item names. reports/ci_time.md gives the stage times on 2 cores with the total projected to the whole section.
     - tests/test_sample.py; reports/ci_time.md, section Projection to the whole section
   * - V1
     - With VPWR below VPWRIN, node 0 stayed at the corner's VDD, so the VPB source sat 0.6 V from it and its branch current carried roundoff: the well split missed I(VPB) by 0.17% in every such state, and the points failed.
     - medium
     - A states session may put VPWR, and node 0 with it, at another level than the corner's VDD. The VPWRIN study uses it for VPWRIN over VPWR, and every point now closes its split. An output's 1 is checked against the level of its own supply.
     - ``make lowsupply`` (every VPWRIN point of the three cells passes); reports/findings_tt_025C_1v80.md, section VPWRIN in both directions
   * - V2
     - At tt only the section library is written, and it holds level shifters alone: no two-input gate, so neither ABC nor the gate route can map the isolation wrapper onto it.
     - low
     - mapcheck maps the wrapper onto the combined characterisation library of such a corner and says so in its line. A library of buffers is read by OpenSTA and Yosys in signoff's liberty check.
     - tests/test_mapping.py::test_level_shifters_alone_hold_no_two_input_gate; ``make mapcheck``
   * - V3
     - A latch in a written library made the gate matcher raise, because its function names its state (IQ), once mapcheck asked every written set for two-input gates.
     - low
     - A cell with a latch or ff group is no gate.
     - tests/test_mapping.py::test_latch_is_no_gate
   * - V4
     - report_power on the written library was held to no bound, so a group that OpenSTA counts wrongly on a primary_power pin would show only in the rail views.
     - medium
     - The proof holds report_power on the unmodified characterisation library to the instance bound for every cell whose supplies are all primary_power, the VPWRIN and LOWLVPWR shifters among them. The KAPWR cells are named in each proof report as not covered, because OpenSTA drops their backup_power groups.
     - ``make proof`` (every corner, section Unmodified library against the reference of each report)

Findings while building the isolation cells
-------------------------------------------

The fourth round of the plan's review has no finding of its own for the isolation family. Its rules on the lock (finding 26) and on CI time (finding 28) apply: the locked signoff/lpflow-hdll.limits.toml lists the seven twins and equals the shared lock, and reports/ci_time.md gives the family's stage times on 2 cores with the total projected to the whole section. Rows I1 to I8 were found while building the family.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - I1
     - At ss an inner stack node behind an off device takes its level from a few 1e-18 A, and the observations of inputiso0n_1 A=0 SLEEP_B=0 and inputiso0p_1 A=0 SLEEP=0 and A=0 SLEEP=1 (hdll at ss_n40C_1v44: isobufsrc_2, inputiso0n_1, inputiso0p_1) stop at different levels of it or do not converge, so the states fail their screen on the VPWR pin while the booked share moves by 1e-3 of itself or less.
     - medium
     - None to the screen: it holds every pin as before, and no Newton limit was picked to pass these states (all passed at itl1 20000, and some failed at 2000, 5000, 10000 and 50000). The cells are named in the corner's ``left_out`` with the failing state, which keeps them out of the combined characterisation library and the proof there, and they stand in signoff/pending by name with their observations. Both libraries holding them are left out at those corners on their kit medians or for want of one.
     - ``make states`` and ``make hdll-states`` (the failed states listed); tests/test_proof.py::test_cells_left_out_leave_the_proof_netlist; ``make gates``
   * - I2
     - One resolution session at ten times gmin held every cell of a corner, so each point solved all of them: at ss it took 190 s of a 200 s states stage on 8 cores with nineteen cells, a cost that grows with the square of the cells.
     - medium-high
     - Each cell has a resolution session of its own at each corner. The stage took 27 s on 8 cores, and no figure of the twelve earlier cells moved by a printed digit.
     - tests/test_states.py::test_each_cell_has_its_own_resolution_session; ``make states`` (75 cell-corners in 27.2 s wall on 8 cores)
   * - I3
     - The plain operating point and op_gmin of isobufsrc_16 with A=0 and SLEEP=0 at ss failed at itl1 500, and the reference of isobufsrc_1 to _16 with A=0 and SLEEP=1 at ss failed at itl1 500 to 5000.
     - medium
     - [solver] itl1 is 2000 and [reference] itl1 20000 in both configurations. isobufsrc_16's four converged observations agree within 1e-7 on VPWR and 0.6% on VPB, and the figures of the earlier cells are unchanged.
     - ``make states``; ``make proof`` (0 missed at every corner); tests/test_latch.py::test_release_of_a_stored_level_takes_the_held_limit
   * - I4
     - The reference read I(VPB) with node 0 at ground, where the branch carries the roundoff of the 50 ohm body resistors: isobufsrc_8 with A=0 and SLEEP=0 at ss read 4.0037e-15 A against 4.8629e-15 A in the bulk currents at every abstol down to 1e-21 A, and the well split failed.
     - high
     - The reference session runs its release twice, first with node 0 at ground, then with every source moved down by VDD. The total comes from the ground side of the first, and the supplies, the well and its split from the second.
     - tests/test_reference.py::test_well_and_supplies_come_from_the_release_at_the_supply and ::test_reference_against_the_states_run; ``make proof``
   * - I5
     - The log reader rejected a point that true gmin stepping reached after dynamic gmin stepping failed, so the hdll isobufsrc_1 with A=0 and SLEEP=1 at ss_n40C_1v44 failed the states stage at ten times gmin, although the point is converged at the configured gmin.
     - medium
     - A failed link of ngspice's fallback chain is forgiven only when a later link of the same chain completes; a failed source stepping ends the chain. Over the hd states one latch observation at ff_150C_1v95 is newly accepted and no figure moved.
     - tests/test_spice_log.py::test_failed_link_forgiven_only_by_its_chain_completing
   * - I6
     - The tt section library holds isolation cells but no inverter, so ABC left the wrapper's ``assign enable_n = ~enable`` in the mapped netlist and OpenSTA refused it with a syntax error.
     - low
     - A mapped netlist that keeps an assignment through a logic operator fails as a missing gate, and only that failure sends mapcheck to the corner's characterisation library, which it names in its line with the assignment left.
     - tests/test_mapping.py::test_gates_without_an_inverter_leave_the_wrappers_not and ::test_unmapped_assignments; ``make mapcheck``
   * - I7
     - The comparator raised on the hdll section at ss_n40C_1v44, where the kit ships nothing and three of our states fail, instead of reporting no kit median.
     - low
     - A library has no kit median when the kit ships no positive figure for any of its cells, whatever our states did; a library whose states fail where the kit ships figures is still an error.
     - tests/test_compare.py::test_failed_state_where_the_kit_ships_nothing_leaves_no_median
   * - I8
     - Run on every cell, as ``make all`` runs it, the solver study took the states that fail at ss into its screen rule: it chose gmin 1e-17 S there (1e-16 S failed while 1e-17 S passed, the same states passing and failing by chance) and from that pair abstol 1e-18 A, so ``make study EVERY_CELL=1`` failed against utdrip.toml.
     - medium
     - A corner's study takes the cells characterised there less the ones its ``left_out`` names, as the writer and the proof do. Run on every cell the study then chooses 1e-18 S at every corner, reltol 1e-4, vntol 1e-6 and abstol 1e-19 A, what utdrip.toml holds.
     - tests/test_sample.py::test_study_leaves_out_what_a_corner_leaves_out; ``utdrip study --every-cell`` (2026-12-20, report not committed: CI's report is the sample's)

Findings while building the KAPWR clock cells
---------------------------------------------

The fourth round of the plan's review has no finding of its own for the KAPWR family. Its rules on the lock (finding 26) and on CI time (finding 28) apply: the lock copy equals the shared one, and reports/ci_time.md gives the family's stage times on 2 cores with the total projected to the whole section. Rows K1 to K5 were found while building the family.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - The reference held every output of a combinational cell and released it over sixteen points. With clkbufkapwr_16 at A=1 at ss, points 11 and 15 failed Newton from the converged point before them, and the fallbacks ended in the transient op, so the vector failed. The body resistors of its 20 p-channel devices sit at 1.6 V above node 0, and the KAPWR branch current moved by about 1e-16 A from point to point against abstol 1e-17 A. At 1e-16 A the release converged, but abstol was not loosened.
     - high
     - A cell with no stored level has one DC solution, so the reference reads it at its plain ``op``, with no hold and no release, in both runs. The latch keeps its held release. The plain op of the failing deck converges without a message to the sweep's last point within every printed digit. Over the 2,082 instance and rail readings of the nineteen cells built before, at all six corners, the largest move was 1.2% (the gmin-bound KAPWR share of clkinvkapwr_2 with A=0 at ss, now equal to the states' figure), and every other reading moved by 0.03% or less. Of the 192 hdll readings one moved, by 4.1% toward the written figure (VPWR of inputiso1p_1 with A=0 and SLEEP=1 at ss_n40C_1v44, 0.0002109 pW).
     - tests/test_reference.py::test_combinational_cell_is_read_at_its_plain_op and ::test_reference_against_the_states_run[...clkbufkapwr_16...]; ``make proof`` (every corner, 2026-12-20, no miss)
   * - K2
     - The findings did not say which devices draw from KAPWR and which from VPWR, so a reader could not tell a KAPWR cell whose VPWR share is 0 by design from one whose VPWR share was lost.
     - medium
     - The findings give, for every cell with both pins, the devices with a channel on each pin, the p-channel wells booked to it and the least and greatest share it drew, and name a pin that reaches no device. In all ten KAPWR clock cells VPWR reaches no device and draws 0 at every corner; isobufsrckapwr_16 draws from both.
     - tests/test_rails.py; ``make compare`` (section KAPWR and VPWR of each findings report)
   * - K3
     - The proof report listed what report_power keeps one vector at a time, so a cell's fallback to cell_leakage_power showed only by reading each of its rows.
     - low
     - The section What report_power leaves out opens with a table of each cell with a backup_power pin: the groups report_power counts, or none and the cell_leakage_power it falls back to, and the spread of report_power, the reference and the dropped share over the walked states.
     - tests/test_proof.py::test_kept_gives_least_and_greatest_in_both_orders and the three tests after it; ``make proof``
   * - K4
     - The drive-strength section gave one largest departure over every family, so a family's own departure from the kit's scaling was hidden behind another's.
     - low
     - The section gives the largest departure of each family in a table of its own, beside the overall one that the summary keeps.
     - tests/test_drive.py::test_largest_departure_of_each_family_in_both_orders
   * - K5
     - The monitor's twin device of clkinvkapwr_1, pfet_01v8 W 0.84 um, does not fit at tt with the VDD drain bias: R2 0.99835 and a residual of 0.054 decade, its local slope rising from 90 to 122 mV/dec across the window, like the W 0.79 and 1 um twins.
     - low
     - None to the limits. The sweep stands in signoff/pending with its fit figures, as the other two do.
     - ``make monitor`` (2026-12-20)

Findings while building the cells with no logic
-----------------------------------------------

Rows 27 and 29 are the findings of the fourth round of the plan's review that the family of cells with no logic answers. Its rules on the lock (finding 26) and on CI time (finding 28) apply as for the other families. Rows N1 to N6 were found while building it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 27
     - The decaps draw no current in these models, so a gmin upper bound was the wrong reading, the written value had a random sign and grading crashed. ``state_when`` raised for a cell with no input and ``node_move`` took max() of nothing for a cell with no free node.
     - medium-high
     - A share whose magnitude stays under the resolve floor at both gmin values is written as exactly 0 and named in the table's ``no_dc_path``. A cell with no input has one state, ``always``, with the constant when 1, written with one group per supply pin and no ``when``. A cell with no free node has no node-move check. A total of 0 stays out of the log-ratio histogram, the label search and its spread, and is graded at -100%. The one state of a cell with no input is graded on a kit that ships only cell_leakage_power. At tt, ss and ff every decap reads 0 W against 3.24, 2.56 and 4.38 to 5.26 pW shipped.
     - tests/test_nodc.py (a MOS capacitor cell of the tests through states, lib, compare and proof, OpenSTA included); tests/test_states.py::test_no_dc_path_below_the_floor_at_both_gmin, ::test_cell_with_no_free_node_has_no_node_move, ::test_cell_with_no_input_has_one_state; tests/test_writer.py::test_cell_with_no_input_has_one_group_per_rail_and_no_when; tests/test_compare.py::test_no_input_graded_on_cell_leakage_power; tests/test_plots.py::test_a_total_of_zero_stays_out_of_the_log_ratios
   * - 29
     - With SHORT high the bleeder has no off device, so its finding could name no leaking device.
     - low-medium
     - A state with no off device names the device with the largest Vds and its stack (``conducting_stack``), with that device's monitor figures, and the findings mark it as a designed current, not leakage. The decaps' devices are named the same way. Every limit of the states, the resolution and the proof scales with the figure at the bleeder's 94.6 uW.
     - tests/test_states.py::test_conducting_device_has_the_largest_vds_in_both_orders; tests/test_compare.py::test_notes_of_a_state_with_no_off_device; tests/test_bleeder.py
   * - N1
     - The writer took a pg pin's related_bias_pin from every body of a device on that pin, so the bleeder's VPWR, reached only by n-channel devices, was biased by the p-well VNB.
     - low
     - A supply takes its bias from its p-channel devices' bodies and a ground from its n-channel devices'. Only the bleeder's library changed: VPWR has no related_bias_pin.
     - tests/test_writer.py::test_a_supply_takes_its_bias_from_p_channel_devices_only
   * - N2
     - The kit reader refused a leakage_power group with no when, so the proof could not read the project's own characterisation library once it held a decap.
     - medium
     - A group with no when holds in every state; more than one when in a group still fails.
     - tests/test_kit.py::test_group_without_when_holds_in_every_state
   * - N3
     - The capacitance stage wrote a deck with no analysis for a cell with no input, and ngspice stopped with "no simulations run".
     - low
     - A cell with no input has no pin to measure, and no deck is run for it.
     - tests/test_capacitance.py::test_cell_with_no_input_has_no_pin_to_measure
   * - N4
     - The proof netlist refused an instance with no connection, which is how a decap is placed.
     - low
     - An instance with an empty connection list is read with no net; one with a body but no named connection still fails.
     - tests/test_proof.py::test_instance_with_no_connection
   * - N5
     - Swept over temperature, decapkapwr_3 gave steps of 0 W that no fit can take, failed to converge at 90 C at ss, and made the disagreement study refuse the sweep file.
     - low
     - The bleeder is the family's sample cell. A step of 0 W is read as a state with no DC path, with no crossing temperature, and a step of 0 W beside a positive one has no interpolated value.
     - tests/test_disagreement.py::test_steps_of_zero_are_read and ::test_zero_beside_a_positive_step_has_no_value
   * - N6
     - A states table holding only cells with no input would be read with its when column as numbers.
     - low
     - The state and when columns are read as text.
     - tests/test_states.py::test_a_table_of_cells_with_no_input_reads_its_when_as_text
   * - N7
     - signoff simulates no leakage state of a cell without an output: run on a library holding the six cells, its logic check printed "note: no output, so no logic to simulate" and its arcs check "note: no Liberty arc to simulate" for all of them, while its liberty check passed their pins and tables.
     - medium
     - None in signoff, which is not ours to change. The notes are no failing items, so no pending row can name them, and the section library is left out at every corner in any case. ``make libcheck`` and ``make proof`` stand in: the proof holds both bleeder states and each decap's state in every rail view against the reference.
     - ``signoff run`` on a configuration of our own naming build/proof/ss_n40C_1v60/char.lib, ``--only liberty,logic,arcs`` (2026-12-20, not committed); ``make proof``
   * - N8
     - No check refused a negative leakage figure: a share with no DC path written with its roundoff would pass libcheck and the proof, whose floor is far above it, and OpenSTA reads it without a warning.
     - medium
     - ``make libcheck`` fails on a negative leakage_power value. The fault decap_roundoff_written, a patch that keeps the roundoff, makes it fail on KAPWR of decapkapwr_3 at tt (-1.693e-173 nW).
     - tests/test_libcheck.py::test_negative_leakage_fails; [[fault]] decap_roundoff_written of signoff/lpflow.toml

Findings of the sixth round: every shipped corner
-------------------------------------------------

Both libraries are characterised at the 16 corners the kit ships. Rows 36 and 39 are the findings of the sixth round of the plan's review that this change answers; findings 35, 37 and 38 belong to the power states, which are not built yet. Rows C1 to C12 were found while building the corners, and rows P1 to P3 while moving the proof's reference to one session per cell and corner.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 36
     - The states stage stopped at ss_n40C_1v28: the run at ten times gmin of isobufsrckapwr_16 with A and SLEEP high failed dynamic gmin, true gmin and source stepping, so no cell of the corner was written. The review also failed latch states at four of the five new -40 C ss corners and isobufsrc_1 with A low and SLEEP high at ss_n40C_1v28.
     - high
     - A run at ten times gmin that does not converge never stops the stage. The state keeps its screened figure, every share is marked unresolved, the states table gives the failure in ``resolution_failed``, and the findings say that there is no zero-gmin figure for that reason. A block missing from that run's log still fails, because the log is cut. Convergence is judged at every corner by the screen: each cell with a failing state is left out there by name with its observations (left_out in utdrip.toml, doc/method.md, section States that fail at the new corners), and its library is judged on the cells that remain. The solver study adds ss_n40C_1v28 to its gmin corners and to its tolerance corners; it chose the same gmin, reltol, vntol and abstol.
     - tests/test_states.py::test_resolution_not_converged_leaves_every_share_unresolved and ::test_resolution_failure_stays_with_its_state; ``make states`` of 2026-12-21 (isobufsrckapwr_16 A=1 SLEEP=1 at ss_n40C_1v28 and isobufsrc_16 A=0 SLEEP=0 at ss_n40C_1v35 kept, unresolved); ``make study`` of 2026-12-21 (reports/tolerance.md)
   * - 39
     - With the 13 corners the monitor printed 18 new FAIL lines, all pfet_01v8 at the VDD drain bias: 4 each at ff_n40C_1v56, 1v65 and 1v76, 5 at ff_n40C_1v95 (R2 0.99558, residual 0.082 decade) and 1 at ff_100C_1v65.
     - medium
     - The monitor gate judges a sweep. Each of the 18 stands in signoff/pending by device, corner and bias with its points, window, R2, worst residual and the local slope across the window; the limits stand. The same 18 sweeps failed in our run as in the review's.
     - ``make monitor`` of 2026-12-21; rows ``utdrip:monitor:*`` of signoff/pending; tests/test_monitor.py (the gate against listed misses)
   * - C1
     - The run at ten times gmin of decapkapwr_3 at ss_n40C_1v35 failed its stepping and went into ngspice's transient op, which ran for more than nine minutes. The transient op has no step count of its own, and the log reader rejects its result in every case.
     - medium
     - Every states deck switches the transient op off (``optran 1 1 1 0 0 0``), as the latch's deck already did, and ngspice's exit status 1 after a failed last analysis is accepted, every block being read. At the six corners built before, every state kept its status and accepted count, and every written figure its printed digits.
     - ``make states`` of 2026-12-21 at 19 corners, its tables compared with those of the run before the change at the six corners
   * - C2
     - decapkapwr_3 at ff_n40C_1v95: its run at ten times gmin fails, so the no-DC-path rule can't hold, and its total of -2.9e-247 W stopped compare. A decap carries no current, so Newton's test on its VGND branch is abstol alone, and the branch flips between 0 and 1.7e-18 A of roundoff.
     - medium
     - A state whose run at ten times gmin fails and that has a signed share or total fails with that reason, because only the two runs together show that a share under the floor has no DC path. decapkapwr_3 is left out at ff_n40C_1v95 by name. Where its shares read 0 or a positive roundoff (ff_n40C_1v56, ss_n40C_1v35) they are kept, unresolved.
     - tests/test_states.py::test_signed_roundoff_with_no_resolution_run_fails (just below, at and above 0)
   * - C3
     - The capacitance deck's first operating point failed gmin and source stepping for 21 cell-corners at the -40 C corners (isobufsrc_2 to _16 and isobufsrckapwr_16 with SLEEP high at ff, inputiso0n_1, inputiso0p_1 and the latch at ss), so isobufsrc_4 had no pin capacitance at ff_n40C_1v65, where the named library is released.
     - medium
     - The capacitance deck runs at a gmin of its own, 1e-12 S: its figure is a charge of about 1e-15 C, and gmin current adds at most 1e-20 C over the window. Against 1e-18 S the charges of isobufsrc_4 moved by at most 0.03% at tt, ss and ff_n40C_1v65.
     - ``make capacitance`` of 2026-12-21, every pin measured at 19 corners; tests/test_capacitance.py (the cell's pin against its pull-down simulated alone at the same gmin)
   * - C4
     - The findings' section KAPWR and VPWR stopped on a cell that the corner leaves out, which has no measured share.
     - low
     - The section takes the cells proved at the corner; a left-out cell is listed with its reason in the library table.
     - ``make compare`` at ff_n40C_1v95 (decapkapwr_3 left out)
   * - C5
     - The plain netlist study ran at every corner with a shipped table, so it would have grown to 16 corners, and compare refused a shipped corner without its plain table.
     - low
     - The study keeps its three corners in [plain] of utdrip.toml, and the findings of every other corner say that it was not run there. A corner with no shipped table can't be one of its corners.
     - tests/test_corners.py::test_plain_study_keeps_its_three_corners, ::test_plain_study_refuses_a_corner_with_no_shipped_table, ::test_plain_study_without_corners_fails; tests/test_sample.py
   * - C6
     - The kit disagreement study raised at a corner whose process and supply no temperature sweep shares.
     - low
     - The crossing temperature is read at the six corners that share a process and supply with a sweep, and the findings of the others say that no sweep runs at their supply.
     - tests/test_disagreement.py::test_crossing_read_where_a_sweep_shares_process_and_supply
   * - C7
     - The gates took one signoff configuration per corner, so a corner where the named library is released and the section is not would have wanted a cell row for each of the 28 section cells under lpflow, which no longer lists them.
     - medium
     - Each library names the signoff configuration that judges it. At each corner the gates group the libraries by configuration: one whose libraries are all left out needs its corner row with each median, and one with a released library needs a row for each cell of its locked list that is not written.
     - tests/test_gates.py, section A signoff configuration per library (the release gate at ss_n40C_1v28 just past 50% both ways in both libraries)
   * - C8
     - A corner name was free text beside its models, temperature and supply, and a corner set as shipped whose kit Liberty is missing failed only when compare opened it.
     - low
     - The process, temperature and supply are read from the name; the loader refuses a garbled name, a key that disagrees with the name and a shipped corner whose kit file is missing, naming the file.
     - tests/test_corners.py
   * - C9
     - The latch loses its level at ss_n40C_1v40 and not at 1v35 (review finding 36).
     - medium
     - None by tolerance. In 5 mV steps from 1.35 to 1.40 V the latch fails at 1.355, 1.365 to 1.375 and 1.400 V and passes between, so no supply sets a limit. Two inner nodes between off n-channel devices take their level from 1e-18 A or less, which the solver does not resolve with node 0 at VPWR, and a release point that fails Newton restarts from the junction guesses with the hold switches open. The latch is left out by name where it fails; doc/method.md, section States that fail at the new corners.
     - ``make states`` of 2026-12-21; study decks of the latch session at 17 supplies (not committed)
   * - P1
     - With several states in one session, a state whose solve fails could let the print that follows show the last good state's values as its own.
     - high
     - Each block of the reference must print every source node at the level its own solve set, and no two solves of a session set all sources alike, so a stale print is refused.
     - tests/test_reference.py (a fixture log with a stale block)
   * - P2
     - A failed solve changes the solves after it in the same session: with isobufsrc_4 at ss and A=0 SLEEP=1 made to fail, A=1 SLEEP=1 read 4.142765e-13 W against 4.142812e-13 W.
     - medium
     - The states after a failed one are solved again in a fresh session; only the failed state fails.
     - tests/test_reference.py (a real ngspice run with one state made to fail)
   * - P3
     - Moving to one session per cell could change the readings it proves against.
     - medium
     - At alone_corner of [reference] (ss_n40C_1v60) every state is also solved in a session of its own, and the proof fails where a reading of the two differs by more than the reference's KCL bound. All 201 readings agreed to the last printed digit. Against one session per cell and vector, every reading at tt, ss and the 150 C tt and ss corners was identical, and at ff_100C_1v95 the largest change was 2.8e-7 of the total of isobufsrc_16 with A=0 SLEEP=1.
     - ``make proof`` of 2026-12-21; tests/test_reference.py (the comparison just inside and past its bound, both orders)

Findings while running ``make all`` with every corner
-----------------------------------------------------

``make all`` runs every study on every cell, which CI does not. A clean clone of f91eeb4 ran ``make -k all`` on six cores on 2026-12-21 (50 min 42 s), so that every stage past a failing one still ran. Rows A1 to A3 were repaired; A4 stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - Swept over temperature, the decaps read signed roundoff at some steps (decapkapwr_12 at tt: -2.744e-31 W at 110 C), the falling rule took a step of 0 W as the start of a fall and divided by it, and steps.csv took a negative total.
     - medium
     - A share under the resolve floor reads exactly 0 in the sweep, as in the states stage; a sweep has one gmin, so the floor alone decides there. No fall starts at a step of 0 W, and a negative step fails the stage. The steps reader still refuses a negative total.
     - tests/test_nodc.py::test_temperature_sweep (every step of the test's MOS capacitor 0, no fall); tests/test_temperature.py::test_state_with_no_dc_path_has_no_fall, ::test_no_fall_starts_at_a_step_of_zero, ::test_negative_step_fails; tests/test_disagreement.py::test_garbled_sweep_file_fails
   * - A2
     - The temperature study failed on the failed states of cells that a compared corner leaves out by name (the latch at ff_n40C_1v95).
     - medium
     - Such a state is listed as not compared, with the corner's reason; a failed state of a cell not left out still fails the stage.
     - tests/test_temperature.py::test_failed_state_of_a_cell_left_out_is_not_compared (both ways)
   * - A3
     - ``make study`` failed whenever utdrip.toml held a value other than the study's choice, tighter or looser, while the study over every cell and over the sample choose differently.
     - medium
     - A held setting must be at least as tight as the study's choice on the cells its run took; a tighter one stands.
     - tests/test_study.py::test_held_setting (just past the choice both ways), ::test_report_fails_a_looser_setting
   * - A4
     - Over every cell the hd study chooses reltol 1e-5 (isobufsrc_8 with A=0 SLEEP=0 at ss_n40C_1v28 moves 2.8% at 1e-4) and the hdll study abstol 1e-20, both tighter than utdrip.toml holds, so ``make all`` stops at both studies.
     - medium
     - Open. At reltol 1e-5 the states of tt_025C_1v80, ss_n40C_1v28 and ff_n40C_1v76 took 165 s against 128 s on two cores, and 15 states failed their screen against 10 (doc/method.md, section Solver settings). Taking the tighter settings belongs to the repair of ``make all``.
     - ``make -k all`` of 2026-12-21 (reports of that run not committed)

Findings of the report_power repair
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - report_power on released libraries dropped backup_power KAPWR groups: isobufsrckapwr_16 46–98% low.
     - high
     - KAPWR written primary_power; proof holds each released library as written.
     - tests/test_proof.py::test_written_library_gives_each_state_its_total; ``make proof``
