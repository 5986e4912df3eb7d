import dataclasses
import math

import pytest

from conftest import CLKINV, NETLISTS
from utdrip import netlist, spice, states
from utdrip.config import ConfigError
from utdrip.liberty.kit import Kit, KitCell, LeakageGroup
from utdrip.plots import temperature_figure, temperature_plot
from utdrip.records import STATE_COLUMNS
from utdrip.temperature.agreement import agrees, compare_corner, compared_corners
from utdrip.temperature.fits import (BOLTZMANN_EV, KELVIN, FitError, arrhenius, falls, hot_ratio,
                                     single_energy)
from utdrip.temperature.kit import grade_kit, kit_corner, load_kit
from utdrip.temperature.report import stage_failures
from utdrip.temperature.sweep import (SETTLES, CellRun, StateRun, Step, TemperatureError,
                                      analysis, build_deck, grid, processes, read_data,
                                      simulate_cell, start_alters)

SS = "ss_n40C_1v60"
TT = "tt_025C_1v80"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
NAMES = ["i(VVPWR)", "v(Y)"]


def arrhenius_power(celsius, energy_eV, prefactor_W):
    return prefactor_W * math.exp(-energy_eV / (BOLTZMANN_EV * (celsius + KELVIN)))


def steps_of(points, rejected=()):
    """Steps from {C: W}; the rejected temperatures carry no figure."""
    return [Step(celsius, celsius not in rejected, "stored level lost" if celsius in rejected
                 else "", 44, None if celsius in rejected else watts)
            for celsius, watts in points.items()]


# GRID
def test_grid_runs_hot_to_cold_in_five_degree_steps():
    found = grid()
    assert len(found) == 44 and found[0] == 175.0 and found[-1] == -40.0
    assert all(hot - cold == 5.0 for hot, cold in zip(found, found[1:]))


def test_sweep_analyses():
    assert analysis(grid(), True) == "dc Vhold 1 0 -0.0625 temp 175 -40 -5"
    assert analysis(grid(), False) == "dc temp 175 -40 -5"
    assert analysis([65.0], False) == "dc temp 65 65 5"


def test_kit_corner_of_each_process(config):
    assert [kit_corner(process) for process in processes(config)] == [
        "tt_100C_1v80", "ss_100C_1v60", "ff_100C_1v95"]


# ARRHENIUS
def test_fit_of_three_points_with_a_known_energy():
    # ln P = ln A - (Ea / k) / T exactly, so the line is slope -Ea/k and intercept ln A.
    celsius = [300.0 - KELVIN, 350.0 - KELVIN, 400.0 - KELVIN]
    watts = [arrhenius_power(value, 0.5, 1e-6) for value in celsius]
    fit = arrhenius(celsius, watts)
    assert fit.points == 3
    assert fit.slope == pytest.approx(-0.5 / 8.617333262e-5, rel=1e-12)
    assert fit.intercept == pytest.approx(math.log(1e-6), rel=1e-12)
    assert fit.energy_eV == pytest.approx(0.5, rel=1e-12)
    assert fit.r2 == pytest.approx(1.0, rel=1e-12)
    assert fit.power(50.0) == pytest.approx(arrhenius_power(50.0, 0.5, 1e-6), rel=1e-12, abs=0)


def curved(r2, slope=-6000.0, middle=1 / 330.0, half=2.5e-4):
    """Three points at 1/T = middle -+ half whose ln P leaves the line by (d, -2d, d).
    Such residuals are orthogonal to 1 and x, so the slope stays and
    R2 = 2 b^2 h^2 / (2 b^2 h^2 + 6 d^2), which gives d for the R2 wanted."""
    offset = math.sqrt(2 * slope ** 2 * half ** 2 * (1 - r2) / (6 * r2))
    inverse = [middle - half, middle, middle + half]
    log_power = [-20.0 + slope * x + d for x, d in zip(inverse, (offset, -2 * offset, offset))]
    return [1 / x - KELVIN for x in inverse], [math.exp(y) for y in log_power]


@pytest.mark.parametrize("r2, single", [(0.9899, False), (0.9901, True)])
def test_r2_gate_just_either_side_of_the_limit(r2, single):
    fit = arrhenius(*curved(r2))
    assert fit.r2 == pytest.approx(r2, rel=1e-9)
    assert fit.slope == pytest.approx(-6000.0, rel=1e-9)
    energy = single_energy(fit)
    if single:
        assert energy == pytest.approx(6000.0 * BOLTZMANN_EV, rel=1e-9)
    else:
        assert energy is None


@pytest.mark.parametrize("celsius, watts, message", [
    ([0.0, 5.0], [1e-12, 2e-12], "2 accepted steps, 3 needed"),
    ([0.0, 5.0, 10.0], [1e-12, 0.0, 2e-12], "0 W at 5 C is not a positive power"),
    ([0.0, 5.0, 10.0], [1e-12, math.nan, 2e-12], "nan W at 5 C"),
])
def test_fit_refuses_what_it_cannot_take(celsius, watts, message):
    with pytest.raises(FitError, match=message):
        arrhenius(celsius, watts)


# RATIO AT 150 C
def test_hot_ratio_against_a_hand_calculation():
    # The local line runs through the 100 to 125 C points exactly, so its value at 150 C is
    # the Arrhenius figure there and the ratio is the factor put on the 150 C point.
    points = {celsius: arrhenius_power(celsius, 0.8, 1e-2) for celsius in
              (100.0, 105.0, 110.0, 115.0, 120.0, 125.0)}
    points[150.0] = 1.1 * arrhenius_power(150.0, 0.8, 1e-2)
    points[90.0] = 50 * arrhenius_power(90.0, 0.8, 1e-2)     # outside the local fit
    ratio, reason = hot_ratio(steps_of(points))
    assert reason == ""
    assert ratio == pytest.approx(1.1, rel=1e-9)


def test_hot_ratio_names_a_rejected_150_c_step():
    points = {celsius: arrhenius_power(celsius, 0.8, 1e-2) for celsius in
              (100.0, 105.0, 110.0, 115.0, 120.0, 125.0, 150.0)}
    ratio, reason = hot_ratio(steps_of(points, rejected=(150.0,)))
    assert ratio is None and reason == "150 C step rejected: stored level lost"


def test_hot_ratio_needs_three_local_steps():
    points = {celsius: 1e-12 for celsius in (100.0, 105.0, 110.0, 115.0, 120.0, 125.0, 150.0)}
    ratio, reason = hot_ratio(steps_of(points, rejected=(100.0, 105.0, 110.0, 115.0)))
    assert ratio is None and "2 accepted steps, 3 needed" in reason


# FALLING LEAKAGE
@pytest.mark.parametrize("order", [1, -1])
def test_a_fall_is_listed_and_a_rise_is_not(order):
    falling = dict(list({20.0: 2.0e-12, 25.0: 1.5e-12}.items())[::order])
    rising = dict(list({20.0: 1.5e-12, 25.0: 2.0e-12}.items())[::order])
    found, = falls(steps_of(falling))
    assert (found.first_C, found.last_C) == (20.0, 25.0)
    assert found.change_pct == pytest.approx(-25.0, rel=1e-12)
    assert falls(steps_of(rising)) == []


@pytest.mark.parametrize("drop_pct, listed", [(0.99, False), (1.01, True)])
def test_fall_limit_just_either_side(drop_pct, listed):
    points = {0.0: 1e-12, 5.0: 1e-12 * (1 - drop_pct / 100)}
    assert bool(falls(steps_of(points))) is listed


def test_falls_join_neighbours_and_step_over_a_rejected_step():
    points = {0.0: 4e-12, 5.0: 3e-12, 10.0: 2e-12, 15.0: 2.5e-12, 20.0: 1e-12, 25.0: 0.5e-12}
    found = falls(steps_of(points, rejected=(20.0,)))
    assert [(span.first_C, span.last_C) for span in found] == [(0.0, 10.0), (15.0, 25.0)]
    assert found[0].first_W == pytest.approx(4e-12, rel=1e-12, abs=0)
    assert found[0].last_W == pytest.approx(2e-12, rel=1e-12, abs=0)


def test_state_with_no_dc_path_has_no_fall():
    points = {0.0: 0.0, 5.0: 0.0, 10.0: 0.0}
    assert falls(steps_of(points)) == []


@pytest.mark.parametrize("order", [1, -1])
def test_no_fall_starts_at_a_step_of_zero(order):
    # 0 W then a positive step is a rise; a positive step then 0 W is a fall of 100%
    rising = {0.0: 0.0, 5.0: 2e-12} if order == 1 else {0.0: 2e-12, 5.0: 0.0}
    found = falls(steps_of(rising))
    if order == 1:
        assert found == []
    else:
        assert found[0].change_pct == pytest.approx(-100.0, rel=1e-12, abs=0)


def test_negative_step_fails():
    with pytest.raises(FitError, match="negative total"):
        falls(steps_of({0.0: 1e-12, 5.0: -2.7e-31}))


# AGREEMENT WITH THE STATES STAGE
@pytest.mark.parametrize("states_W, sweep_W, within", [
    (1e-12, 1.0499e-12, True), (1e-12, 1.0501e-12, False),
    (1e-12, 0.9501e-12, True), (1e-12, 0.9499e-12, False),
    (1e-16, 1e-16 + 0.99e-17, True), (1e-16, 1e-16 + 1.01e-17, False),
])
def test_agreement_just_either_side_of_the_bound(states_W, sweep_W, within):
    found, bound = agrees(sweep_W, states_W)
    assert found is within
    assert bound == pytest.approx(max(0.05 * states_W, 1e-17), rel=1e-12, abs=0)


def state_table(path, corner, rows):
    path.mkdir(parents=True, exist_ok=True)
    lines = [",".join(STATE_COLUMNS)]
    for cell, state, status, total in rows:
        values = dict.fromkeys(STATE_COLUMNS, "")
        values.update(corner=corner, cell=cell, state=state, status=status,
                      reason="" if status == "pass" else "2 accepted observations",
                      total_W=total)
        lines.append(",".join(str(values[column]) for column in STATE_COLUMNS))
    (path / f"{corner}.csv").write_text("\n".join(lines) + "\n")


def cell_run(steps_by_state, cell=CLKINV):
    return CellRun(SS, cell, [StateRun(label, "", steps) for label, steps in
                              steps_by_state.items()], 0.0, 1)


def test_comparison_at_a_corner(config, tmp_path):
    corner = config.corner(SS)
    state_table(tmp_path / "states", SS, [(CLKINV, "A=0", "pass", 1e-13),
                                          (CLKINV, "A=1", "pass", 2e-12)])
    run = cell_run({"A=0": steps_of({-40.0: 1.04e-13}), "A=1": steps_of({-40.0: 2.2e-12})})
    found = compare_corner(corner, [run], tmp_path)
    assert found.failure == "" and found.failed
    assert [(row["state"], row["within"]) for row in found.rows] == [("A=0", True),
                                                                     ("A=1", False)]


def test_rejected_step_at_a_compared_temperature_fails_by_name(config, tmp_path):
    corner = config.corner(SS)
    state_table(tmp_path / "states", SS, [(CLKINV, "A=0", "pass", 1e-13)])
    found = compare_corner(corner, [cell_run({"A=0": steps_of({-40.0: None},
                                                                rejected=(-40.0,))})],
                           tmp_path)
    row, = found.rows
    assert not row["within"] and row["sweep_W"] is None and row["bound_W"] is None
    assert row["reason"] == "-40 C step rejected: stored level lost"
    assert stage_failures([found], []) == [
        f"{SS} lpflow_clkinvkapwr_2 A=0: -40 C step rejected: stored level lost"]


def test_failed_state_and_unswept_state_fail(config, tmp_path):
    corner = config.corner(SS)
    state_table(tmp_path / "states", SS, [(CLKINV, "A=0", "fail", ""),
                                          (CLKINV, "A=2", "pass", 1e-13)])
    found = compare_corner(corner, [cell_run({"A=0": steps_of({-40.0: 1e-13})})], tmp_path)
    assert [(row["state"], row["reason"]) for row in found.rows] == [
        ("A=2", "in the states table and not swept"),
        ("A=0", "failed in the states stage: 2 accepted observations")]


@pytest.mark.parametrize("left_out", [True, False])
def test_failed_state_of_a_cell_left_out_is_not_compared(config, tmp_path, left_out):
    corner = dataclasses.replace(config.corner(SS),
                                 left_out={"lpflow_clkinvkapwr_2": "A=0 fails its screen"}
                                 if left_out else {})
    state_table(tmp_path / "states", SS, [(CLKINV, "A=0", "fail", ""),
                                          (CLKINV, "A=1", "pass", 2e-12)])
    run = cell_run({"A=0": steps_of({-40.0: 1e-13}), "A=1": steps_of({-40.0: 2.02e-12})})
    found = compare_corner(corner, [run], tmp_path)
    row = next(row for row in found.rows if row["state"] == "A=0")
    assert row["left_out"] is left_out and not row["within"]
    if left_out:
        assert row["reason"] == "not compared, the corner leaves the cell out: A=0 fails its screen"
        assert not found.failed and stage_failures([found], []) == []
    else:
        assert found.failed and stage_failures([found], []) == [
            f"{SS} lpflow_clkinvkapwr_2 A=0: failed in the states stage: 2 accepted observations"]


def test_missing_state_table_fails_the_stage(config, tmp_path):
    found = compare_corner(config.corner("ss_150C_1v60"),
                           [cell_run({"A=0": steps_of({150.0: 1e-10})})], tmp_path)
    assert found.failed and "ss_150C_1v60.csv is missing" in found.failure
    assert stage_failures([found], []) == [f"ss_150C_1v60: {found.failure}"]


def test_compared_corners_follow_the_configuration(config):
    tt = config.corner("tt_025C_1v80")
    assert [corner.name for corner in compared_corners(config, tt)] == [
        "tt_025C_1v80", "tt_100C_1v80", "tt_150C_1v80"]
    off_grid = dataclasses.replace(config.corner("tt_150C_1v80"), name="tt_027C_1v80",
                                   temp=27.0)
    other_supply = dataclasses.replace(tt, name="tt_025C_1v60", vdd=1.6)
    widened = dataclasses.replace(config, corners=config.corners + [off_grid, other_supply])
    assert [corner.name for corner in compared_corners(widened, tt)] == [
        "tt_025C_1v80", "tt_100C_1v80", "tt_150C_1v80"]
    coarse = dataclasses.replace(config.corner("tt_150C_1v80"), gmin=1e-17)
    changed = dataclasses.replace(config, corners=[tt, coarse])
    with pytest.raises(ConfigError, match="tt_150C_1v80 runs at gmin 1e-17 S"):
        compared_corners(changed, tt)


# KIT AT 100 C
def kit_of(groups):
    return Kit(path=NETLISTS, unit="1nW", unit_W=1e-9,
               cells={CLKINV: KitCell(CLKINV, groups, 1e-12)})


def test_kit_grading_at_100_c(config):
    kit = kit_of([LeakageGroup("!A", 1e-12), LeakageGroup("A", 2e-12)])
    run = cell_run({"A=0": steps_of({100.0: 1.2e-12}), "A=1": steps_of({100.0: 1.0e-12})})
    found = grade_kit(config.corner(SS), [run], kit)
    assert found.corner == "ss_100C_1v60" and found.failure == ""
    assert [(row["digit"], round(row["error_pct"], 9)) for row in found.rows] == [(6, 20.0),
                                                                                  (3, -50.0)]
    assert found.median_pct == pytest.approx(35.0, rel=1e-12)


def test_kit_grading_skips_a_rejected_step_and_fails_with_nothing_graded(config):
    kit = kit_of([LeakageGroup("!A", 1e-12), LeakageGroup("A", 2e-12)])
    run = cell_run({"A=0": steps_of({100.0: None}, rejected=(100.0,)),
                    "A=1": steps_of({100.0: 1.0e-12})})
    found = grade_kit(config.corner(SS), [run], kit)
    assert found.rows[0]["note"] == "100 C step rejected: stored level lost"
    assert found.median_pct == pytest.approx(50.0, rel=1e-12)
    none = grade_kit(config.corner(SS), [cell_run({"A=0": steps_of({100.0: None},
                                                                    rejected=(100.0,))})], kit)
    assert none.median_pct is None and "no graded state" in none.failure


def test_unreadable_kit_fails_the_stage(config, tmp_path):
    kit, reason = load_kit(tmp_path / "sky130_fd_sc_hd__ss_100C_1v60.lib", [CLKINV])
    assert kit is None and "not found" in reason
    found = grade_kit(config.corner(SS), [], kit, reason)
    assert stage_failures([], [found]) == [f"kit ss_100C_1v60: {reason}"]


# SWEEP DATA
def data_file(path, rows, header=None, named=False):
    header = header or ["v-sweep", "v(hold)", "v(temperature)"] + NAMES
    lines = [" " + " ".join(header)]
    lines += [" ".join(f"{value:.12e}" if isinstance(value, float) else value for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def plain_rows(temperatures, hold=0.0):
    return [[celsius, hold, celsius, -1e-12, -1.8] for celsius in temperatures]


def held_rows(temperatures, last_hold=0.0):
    rows = []
    for celsius in temperatures:
        for number in range(17):
            hold = 1.0 - 0.0625 * number if number < 16 else last_hold
            rows.append([hold, hold, celsius, -1e-12, -1.8])
    return rows


def test_read_plain_sweep(tmp_path):
    path = data_file(tmp_path / "s0_sweep.txt", plain_rows([175.0, 170.0]))
    found = read_data(path, NAMES, [175.0, 170.0], False)
    assert [celsius for celsius, _ in found] == [175.0, 170.0]
    assert found[1][1] == {"v(hold)": 0.0, "v(temperature)": 170.0, "i(vvpwr)": -1e-12,
                           "v(y)": -1.8}


def test_read_held_sweep_keeps_the_end_of_each_release(tmp_path):
    path = data_file(tmp_path / "s1_sweep.txt", held_rows([175.0, 170.0]))
    found = read_data(path, NAMES, [175.0, 170.0], True)
    assert [values["v(hold)"] for _, values in found] == [0.0, 0.0]


@pytest.mark.parametrize("build, message", [
    (lambda path: path, "was not written"),
    (lambda path: (path.write_text(""), path)[1], "is empty"),
    (lambda path: data_file(path, plain_rows([175.0])), "1 rows, 2 expected"),
    (lambda path: data_file(path, plain_rows([175.0, 170.0]),
                            header=["v-sweep", "v(hold)", "v(temperature)", "i(VVPWR)"]),
     "columns that are not the deck's"),
    (lambda path: data_file(path, [[175.0, 0.0, 175.0, "-1e-12", "garbled"],
                                   [170.0, 0.0, 170.0, -1e-12, -1.8]]), "unreadable row"),
    (lambda path: data_file(path, [[175.0, 0.0, 175.0, -1e-12],
                                   [170.0, 0.0, 170.0, -1e-12, -1.8]]), "unreadable row"),
    (lambda path: data_file(path, plain_rows([175.0, 165.0])), "solved at 165 to 165 C"),
    (lambda path: data_file(path, plain_rows([175.0, 170.0], hold=1.0)), "a hold is closed"),
])
def test_missing_or_garbled_data_fails(tmp_path, build, message):
    path = build(tmp_path / "s0_sweep.txt")
    with pytest.raises(TemperatureError, match=message):
        read_data(path, NAMES, [175.0, 170.0], False)


def test_release_that_does_not_end_free_fails(tmp_path):
    path = data_file(tmp_path / "s1_sweep.txt", held_rows([175.0], last_hold=0.0625))
    with pytest.raises(TemperatureError, match="runs from 1 to 0.0625"):
        read_data(path, NAMES, [175.0], True)


# SESSIONS
@pytest.fixture(scope="module")
def clean(simulator, tmp_path_factory):
    return simulate_cell(simulator.path, TT, SHIFTER, tmp_path_factory.mktemp("clean"), NETLISTS)


def test_clean_sweep_is_one_session_with_every_step_accepted(clean):
    assert clean.sessions == 1
    for state in clean.states:
        assert state.splits == []
        assert [step.temperature for step in state.steps] == grid()
        assert all(step.accepted and step.reached == 44 for step in state.steps)
        assert all(step.total_W > 0 for step in state.steps)


def inject_failure_at_65_c(monkeypatch):
    # ln of a negative number stops the solution at 65 C and nowhere else; the element sits on
    # a node of its own, so the cell is untouched.
    run = spice.run

    def failing(deck, folder, name="deck", reuse=False, exit_codes=(0,)):
        deck = deck.replace("\n.control\n", "\nBfail fail 0 I = ln(abs(temper - 65) - 0.1) * 1e-12"
                                            "\nRfail fail 0 1e6\n.control\n")
        return run(deck, folder, name, reuse, exit_codes)
    monkeypatch.setattr(spice, "run", failing)


def test_non_converged_step_is_rejected_there_and_kept_elsewhere(simulator, clean, monkeypatch,
                                                                 tmp_path):
    # A halved run starts afresh. At reltol 1e-3, which equalled the 0.1% bound of the well
    # split, the split rejected the 25 C step of A=0 here (0.15% off); a step elsewhere may
    # still be rejected by the split, but never for convergence.
    inject_failure_at_65_c(monkeypatch)
    found = simulate_cell(simulator.path, TT, SHIFTER, tmp_path, NETLISTS)
    assert found.sessions > 1
    for state, reference in zip(found.states, clean.states):
        assert state.splits[0][:2] == (175.0, -40.0)
        not_converged = [step for step in state.steps if step.reason.startswith("not converged")]
        assert [step.temperature for step in not_converged] == [65.0]
        assert not_converged[0].total_W is None
        others = [step for step in state.steps if not step.accepted and step.temperature != 65.0]
        assert all(step.reason.startswith("well split adds to") for step in others)
        kept = {step.temperature: step.total_W for step in state.steps if step.accepted}
        assert len(kept) == 43 - len(others) and len(kept) >= 42
        for step in reference.steps:
            if step.temperature in kept:
                assert agrees(kept[step.temperature], step.total_W)[0]


def test_log_cut_short_fails(simulator, monkeypatch, tmp_path):
    run = spice.run

    def cut(deck, folder, name="deck", reuse=False, exit_codes=(0,)):
        text = run(deck, folder, name, reuse, exit_codes)
        return text[:text.index("UTDRIP END s1")]
    monkeypatch.setattr(spice, "run", cut)
    with pytest.raises(spice.SpiceError, match="block not closed"):
        simulate_cell(simulator.path, SS, CLKINV, tmp_path, NETLISTS)


def test_data_file_lost_after_the_run_fails(simulator, monkeypatch, tmp_path):
    run = spice.run

    def lose(deck, folder, name="deck", reuse=False, exit_codes=(0,)):
        text = run(deck, folder, name, reuse, exit_codes)
        next(folder.glob("s0_*.txt")).unlink()
        return text
    monkeypatch.setattr(spice, "run", lose)
    with pytest.raises(TemperatureError, match="was not written"):
        simulate_cell(simulator.path, SS, CLKINV, tmp_path, NETLISTS)


def test_deck_keeps_the_states_conventions(simulator):
    process, cell, subckt, path = netlist.prepare(simulator, SS, CLKINV, NETLISTS)
    state = states.enumerate_states(subckt, cell, process.vdd)[0]
    deck = build_deck(simulator, process, cell, subckt, path, [(state, grid())])
    assert f'.lib "{simulator.deck_models(process)}" ss' in deck
    assert "set num_threads=1" in deck and "option itl1=500 itl2=500" in deck
    assert ".option gmin=1e-18 reltol=0.0001 vntol=1e-06 abstol=1e-19" in deck
    assert "VVPWR VPWR 0 0\n" in deck and "VVGND VGND 0 -1.6\n" in deck
    assert "dc temp 175 -40 -5\nwrdata s0_t175_-40.txt v(hold) v(temperature)" in deck


# PLOT
def test_plot_leaves_a_gap_at_a_rejected_step(tmp_path):
    series = [("A=0", "tt 1.80 V", [10.0, 5.0, 0.0], [2e-12, None, 1e-12])]
    line = temperature_figure("lpflow_clkinvkapwr_2", series, 125.0).axes[0].lines[0]
    heights = line.get_ydata()
    assert math.isnan(heights[1])
    assert heights[0] == pytest.approx(math.log10(2e-12), rel=1e-12)
    assert list(line.get_xdata()) == pytest.approx([1000 / (value + KELVIN)
                                                    for value in (10.0, 5.0, 0.0)], rel=1e-12)
    path = temperature_plot(tmp_path / "temperature_x.png", "lpflow_clkinvkapwr_2", series, 125.0)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_step_lost_in_the_sweep_is_measured_again_from_a_settle_start(simulator, tmp_path):
    # At the former settings (reltol 1e-3, itl1 100, itl2 500) the hold state D=0 SLEEP_B=0 Q=1
    # at ss releases to Q = 0 at -40 C from the sweep's start; the states stage keeps it there
    # through its settles, and so does the step measured again. The split bound is widened to
    # 1% here only so that the loader takes reltol 1e-3; the project's own settings hold the
    # level from the sweep (test below).
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    text = simulator.path.read_text()
    loose = text.replace("reltol = 1e-4\nvntol", "reltol = 1e-3\nvntol", 1)
    loose = loose.replace("split_pct = 0.1\n", "split_pct = 1.0\n", 1)
    loose = loose.replace("itl1 = 500\nitl2 = 500\nitl2_held = 10000 ",
                          "itl1 = 100\nitl2 = 500\nitl2_held = 500 ")
    assert loose.count("reltol = 1e-3") == 1 and "split_pct = 1.0" in loose
    assert "itl1 = 100\nitl2 = 500\nitl2_held = 500 " in loose
    path = tmp_path / "loose.toml"
    path.write_text(loose)
    found = simulate_cell(path, SS, latch, tmp_path / "sweep", NETLISTS)
    state, = [state for state in found.states if state.label == "D=0 SLEEP_B=0 Q=1"]
    cold = state.at(-40.0)
    assert cold.accepted and cold.start in SETTLES
    assert all(step.accepted for step in state.steps)
    assert all(step.start == "sweep" for step in state.steps if step.temperature > -40.0)

    corner = simulator.corner(SS)
    with_runs = (states.simulate(simulator.path, SS, latch, tmp_path / "states", corner.gmin,
                                 netlists=NETLISTS),
                 states.simulate(simulator.path, SS, [latch], tmp_path / "resolve",
                                 10 * corner.gmin, netlists=NETLISTS, resolve_only=True))
    (blocks, _), (coarse, _) = with_runs
    rows, _ = states.measure(simulator.path, SS, latch, blocks, coarse, netlists=NETLISTS)
    row, = [row for row in rows if row["state"] == "D=0 SLEEP_B=0 Q=1"]
    assert row["status"] == "pass"
    assert cold.total_W == pytest.approx(row["total_W"], rel=1e-3, abs=0)


def test_hold_state_kept_through_the_sweep_at_the_project_reltol(simulator, tmp_path):
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    assert simulator.solver["reltol"] == 1e-4
    found = simulate_cell(simulator.path, SS, latch, tmp_path / "sweep", NETLISTS)
    state, = [state for state in found.states if state.label == "D=0 SLEEP_B=0 Q=1"]
    assert all(step.accepted and step.start == "sweep" for step in state.steps)


def test_settle_starts_leave_the_stored_levels_to_the_holds():
    nodes = [states.Node("Q", "Q", True), states.Node("a_381_369", "x1.a_381_369"),
             states.Node("a_476_47", "x1.a_476_47", True), states.Node("a_27_47", "x1.a_27_47")]
    assert start_alters(nodes, None, 1.6) == []
    assert start_alters(nodes, "settle_low", 1.6) == [
        "alter Vstart2 dc=-1.6", "alter Vstart4 dc=-1.6"]
    assert start_alters(nodes, "settle_high", 1.6) == [
        "alter Vstart2 dc=0", "alter Vstart4 dc=0"]
    assert analysis([-40.0], False, "settle_low") == "dc Vhold 1 0 -0.0625 temp -40 -40 5"
