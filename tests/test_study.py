import dataclasses
import math

import pytest

from utdrip import states, study
from utdrip.config import CONFIG, ConfigError, load
from utdrip.states import OBSERVATIONS
from utdrip.study import (MOVE_PCT, TOLERANCE_STEPS, all_converged, choose_gmin, choose_tolerance,
                          held_looser, median_total, moved, offered_steps, printed,
                          resolved_shares, tolerance_runs, tolerance_verdict, write_report)

CANDIDATES = [1e-15, 1e-16, 1e-17, 1e-18]


@pytest.fixture(scope="module")
def settings(config):
    found = states.settings_of(config)
    assert (found["range_pct"], found["floor_A"], found["min_accepted"]) == (2.0, 1e-21, 3)
    return found


def table(*rows, converged=OBSERVATIONS):
    """rows of (state label, {pin: A}, {pin: W}); the same values for every converged observation."""
    found = {}
    for label, currents, power in rows:
        for name in OBSERVATIONS:
            ok = name in converged
            found[(label, name)] = (ok, "" if ok else "no convergence", currents if ok else {},
                                    sum(power.values()) if ok else None, power if ok else {})
    return found


def quiet(label="A=0", converged=OBSERVATIONS):
    return table((label, {"VPWR": 2e-12, "VPB": 1e-15}, {"VPWR": 3.2e-12}), converged=converged)


def spread(label="A=1"):
    found = table((label, {"VPWR": 2e-12}, {"VPWR": 3.2e-12}))
    for name, factor in zip(OBSERVATIONS[2:], (1.5, 0.5, 1.3)):
        found[(label, name)] = (True, "", {"VPWR": 2e-12 * factor}, 3.2e-12, {"VPWR": 3.2e-12})
    return found


# GMIN
@pytest.mark.parametrize("candidates", [CANDIDATES, CANDIDATES[::-1]])
def test_gmin_lowest_clean(settings, candidates):
    # At 1e-17 two observations fail but the three left still pass the screen.
    results = {1e-15: {"clkinv": quiet(), "isobuf": quiet()},
               1e-16: {"clkinv": quiet(), "isobuf": quiet() | spread()},
               1e-17: {"clkinv": quiet(converged=OBSERVATIONS[:3]), "isobuf": quiet()},
               1e-18: {"clkinv": quiet(converged=OBSERVATIONS[:2]), "isobuf": quiet()}}
    assert choose_gmin(results, candidates, settings) == 1e-17


@pytest.mark.parametrize("candidates", [CANDIDATES, CANDIDATES[::-1]])
def test_gmin_none_clean(settings, candidates):
    results = {gmin: {"clkinv": quiet(), "isobuf": quiet() | spread()} for gmin in CANDIDATES}
    assert choose_gmin(results, candidates, settings) is None


# TOLERANCES
@pytest.mark.parametrize("coarse, passes", [(1.00499e-12, True), (1.00501e-12, False),
                                            (0.99501e-12, True), (0.99499e-12, False)])
def test_move_against_limit(settings, coarse, passes):
    worst = moved({"VPWR": 1e-12, "VPB": 4e-15}, {"VPWR": coarse, "VPB": 4e-15}, settings["floor_A"])
    assert (worst < MOVE_PCT) == passes


def test_move_within_floor(settings):
    floor = settings["floor_A"]
    assert moved({"VPWR": 1e-12, "KAPWR": 1e-23}, {"VPWR": 1e-12, "KAPWR": 1e-23 + 0.9 * floor}, floor) == 0
    assert moved({"KAPWR": 0.0}, {"KAPWR": floor}, floor) == 0


def test_move_from_zero(settings):
    assert moved({"KAPWR": 0.0}, {"KAPWR": 1e-18}, settings["floor_A"]) == math.inf


def test_verdict_skips_unconverged(settings):
    tight = table(("A=0", {"VPWR": 1e-12}, {"VPWR": 1.6e-12}), converged=OBSERVATIONS[1:])
    loose = table(("A=0", {"VPWR": 1.003e-12}, {"VPWR": 1.6048e-12}), converged=OBSERVATIONS[:-1])
    worst, skipped, raw = tolerance_verdict(loose, tight, settings["floor_A"], 1.6e-21)
    assert worst == pytest.approx(0.3, rel=1e-6, abs=0) and raw == pytest.approx(0.3, rel=1e-6, abs=0)
    assert sorted(skipped) == [("A=0", OBSERVATIONS[0]), ("A=0", OBSERVATIONS[-1])]


@pytest.mark.parametrize("share, passes", [(1.6e-12 * 1.00499, True), (1.6e-12 * 1.00501, False)])
def test_verdict_on_booked_figures(settings, share, passes):
    # The VPWR pin itself carries 7e-18 A and moves by 11%; the booked share is what counts.
    tight = table(("A=0", {"VPWR": 7.4e-18, "VPB": 1e-12}, {"VPWR": 1.6e-12}))
    loose = table(("A=0", {"VPWR": 8.2e-18, "VPB": 1e-12}, {"VPWR": share}))
    worst, _, raw = tolerance_verdict(loose, tight, settings["floor_A"], 1.6e-21)
    assert raw == pytest.approx(100 * 0.8 / 7.4, rel=1e-6, abs=0)
    assert (worst < MOVE_PCT) is passes


@pytest.mark.parametrize("steps", [[1e-3, 1e-4, 1e-5], [1e-5, 1e-4, 1e-3]])
def test_tolerance_loosest_passing(steps):
    verdicts = {1e-3: (0.51, [], 0.0), 1e-4: (0.49, [], 0.0), 1e-5: (0.01, [], 0.0)}
    assert choose_tolerance(verdicts, steps) == 1e-4


@pytest.mark.parametrize("steps", [[1e-3, 1e-4], [1e-4, 1e-3]])
def test_tolerance_none_passing(steps):
    verdicts = {1e-3: (math.inf, [], math.inf), 1e-4: (MOVE_PCT, [], 0.0)}
    assert choose_tolerance(verdicts, steps) is None


# RAIL SHARES
@pytest.mark.parametrize("factor, resolved", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_share_resolved(settings, factor, resolved):
    currents = {"VPWR": 2e-12}
    fine = {"clkinv": table(("A=0", currents, {"VPWR": 3.2e-12}))}
    coarse = {"clkinv": table(("A=0", currents, {"VPWR": 3.2e-12 * factor}))}
    found = resolved_shares(fine, coarse, settings)
    assert found == ([(3.2e-12, "clkinv", "A=0", "VPWR")] if resolved else [])


def test_share_under_floor(settings):
    floor = settings["resolve_floor_W"]
    assert floor == 1e-20
    power = {"VPWR": 3.2e-12, "KAPWR": 0.9 * floor}
    fine = {"clkinv": table(("A=0", {"VPWR": 2e-12}, power))}
    found = resolved_shares(fine, fine, settings)
    assert [pin for *_, pin in found] == ["VPWR"]


@pytest.mark.parametrize("candidates", [CANDIDATES, CANDIDATES[::-1]])
def test_all_converged(settings, candidates):
    results = {1e-15: {"clkinv": quiet(), "isobuf": quiet()},
               1e-16: {"clkinv": quiet(), "isobuf": quiet()},
               1e-17: {"clkinv": quiet(converged=OBSERVATIONS[:4]), "isobuf": quiet()},
               1e-18: {"clkinv": quiet(), "isobuf": quiet(converged=OBSERVATIONS[1:])}}
    assert all_converged(results, candidates) == [1e-15, 1e-16]
    assert choose_gmin(results, candidates, settings) == 1e-18


# RUN FOLDERS
def test_tolerance_runs_once_by_printed_value():
    assert 1e-18 / 10 != 1e-19
    runs = tolerance_runs(TOLERANCE_STEPS["abstol"])
    assert runs == [1e-18, 1e-19, 1e-20, 1e-21, 1e-22, 1e-23]
    folders = [f"abstol_{value:g}" for value in runs]
    assert len(set(folders)) == len(folders)
    for step in TOLERANCE_STEPS["abstol"]:
        assert printed(step / 10) in runs


# SETTINGS HELD IN UTDRIP.TOML
@pytest.mark.parametrize("held, chosen, looser", [
    (1e-4, 1e-3, False),    # tighter than chosen stands
    (1e-2, 1e-3, True),     # looser than chosen fails
    (1e-3, 1e-3, False),
    (1e-19, 1e-18 / 10, False),
    (1.0001e-20, 1e-20, True),      # just looser
    (0.9999e-20, 1e-20, False),     # just tighter
    (1e-18, 1e-15, False),          # gmin held under the study's choice
    (1e-15, 1e-18, True),
    (1e-3, None, True),
])
def test_held_setting(held, chosen, looser):
    assert held_looser(held, chosen) is looser


def report_of(config, tmp_path, **solver):
    """The study report over made-up results: every state passes at every candidate,
    and every observation converges only at 1e-15 S, where the state reads twice its power.
    The made-up shares choose abstol 1e-18, which utdrip.toml is taken to hold."""
    settings = states.settings_of(config)
    results = {}
    for corner in config.corners:
        results[corner.name] = {gmin: {"clkinv": quiet(converged=OBSERVATIONS if gmin >= 1e-15
                                                        else OBSERVATIONS[:4])}
                                for gmin in CANDIDATES}
        low = table(("A=0", {"VPWR": 2e-12, "VPB": 1e-15}, {"VPWR": 6.4e-12}))
        results[corner.name][1e-15] = {"clkinv": low}
    held = dataclasses.replace(config, solver=dict(config.solver, **({"abstol": 1e-18} | solver)))
    steps = offered_steps(held)
    verdicts = {name: {value: (0.0, [], 0.0) for value in values}
                for name, values in steps[0].items()}
    out = tmp_path / "tolerance.md"
    disagreements = write_report(out, held, settings, CANDIDATES, results, verdicts, steps)
    return out.read_text(), disagreements


def test_report_states_the_run(config, tmp_path):
    text, disagreements = report_of(config, tmp_path)
    assert "- Every observation converged at: 1e-15 S." in text
    assert "- Every state passed its screen at: 1e-15 S, 1e-16 S, 1e-17 S, 1e-18 S." in text
    assert "- Chosen by the screen rule: 1e-18 S; utdrip.toml holds 1e-18 S." in text
    assert "- The convergence rule would take 1e-15 S, where clkinv A=0 reads 2 times" in text
    assert "whatever gmin is" not in text
    assert disagreements == []


@pytest.mark.parametrize("reltol, fails", [(1e-5, False), (1e-3, True)])
def test_report_fails_a_looser_setting(config, tmp_path, reltol, fails):
    _, disagreements = report_of(config, tmp_path, reltol=reltol)
    assert disagreements == ([f"reltol: study 0.0001, utdrip.toml {reltol:g}"] if fails else [])


# AGREEMENT BOUNDS
@pytest.mark.parametrize("split_pct, offered, withheld", [
    (0.1, [1e-4, 1e-5], [1e-3]),
    (0.099, [1e-5], [1e-3, 1e-4]),      # just under ten times 1e-4
    (1.0, [1e-3, 1e-4, 1e-5], []),
])
def test_study_offers_only_reltol_under_the_bounds(config, split_pct, offered, withheld):
    held = dataclasses.replace(config, screen=dict(config.screen, split_pct=split_pct))
    steps, dropped, _ = offered_steps(held)
    assert steps["reltol"] == offered
    assert dropped == withheld
    assert steps["abstol"] == TOLERANCE_STEPS["abstol"]


def test_report_names_withheld_reltol(config, tmp_path):
    text, _ = report_of(config, tmp_path)
    assert "reltol is offered only at 0.0001 or tighter" in text
    assert "so 0.001 is not run." in text
    assert "| reltol | 0.001 |" not in text


def test_median_of_even_count():
    found = table(("A=0", {"VPWR": 1e-12}, {"VPWR": 1e-12}), converged=OBSERVATIONS[:4])
    for name, total in zip(OBSERVATIONS[:4], (4e-12, 1e-12, 3e-12, 2e-12)):
        found[("A=0", name)] = (True, "", {"VPWR": 1e-12}, total, {"VPWR": total})
    assert median_total({1e-18: {"clkinv": found}}, 1e-18, "clkinv", "A=0") == pytest.approx(2.5e-12, rel=1e-6, abs=0)


# STUDY CORNERS
@pytest.mark.parametrize("solver, words", [
    ({"corners": ["tt_025C_1v80", "ss_n40C_1v33"], "tolerance_corners": ["tt_025C_1v80"]},
     "not configured: \\['ss_n40C_1v33'\\]"),
    ({"corners": ["tt_025C_1v80"], "tolerance_corners": ["ss_n40C_1v28"]},
     "tolerances at \\['ss_n40C_1v28'\\] but not gmin there"),
    ({"corners": ["tt_025C_1v80"], "tolerance_corners": []}, "names no tolerance_corners"),
    ({"corners": ["tt_025C_1v80"]}, "names no tolerance_corners"),
])
def test_study_corners_refused(solver, words):
    config = load(CONFIG)
    config.solver = {key: value for key, value in config.solver.items()
                     if key not in ("corners", "tolerance_corners")} | solver
    with pytest.raises(ConfigError, match=words):
        study.study_corners(config)


def test_study_corners_in_configuration_order():
    config = load(CONFIG)
    config.solver = dict(config.solver, corners=["ss_n40C_1v28", "tt_025C_1v80"],
                         tolerance_corners=["ss_n40C_1v28"])
    assert study.study_corners(config) == (["tt_025C_1v80", "ss_n40C_1v28"], ["ss_n40C_1v28"])
    assert list(study.studied_at(config)) == ["tt_025C_1v80", "ss_n40C_1v28"]
