from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest

from utdrip import lowsupply, models, states, study, temperature
from utdrip.compare import disagreement, report
from utdrip.compare.disagreement import StudyError
from utdrip.config import CONFIG, ROOT, ConfigError, load
from utdrip.states import OBSERVATIONS
from utdrip.temperature.sweep import CellRun

SAMPLED = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
OUTSIDE = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2"
FLOATING = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


class Inline:
    """A pool that runs each job as it is submitted, so that a test can patch what it runs."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *args, **keywords):
        future = Future()
        future.set_result(function(*args, **keywords))
        return future


class Stop(Exception):
    pass


def names(cells):
    return {cell.name for cell in cells}


@pytest.fixture(scope="module")
def project():
    return load(CONFIG)


def cells_at(config, corner, every):
    return names(config.studied(every)) & names(config.cells_at(config.corner(corner)))


# THE LOADER
def sample_rewritten(tmp_path, cells):
    text = (ROOT / "utdrip.toml").read_text()
    start = text.index("[sample]\ncells = [")
    end = text.index("]", start + len("[sample]\ncells = ["))
    path = tmp_path / "utdrip.toml"
    listed = "".join(f'  "{cell}",\n' for cell in cells)
    path.write_text(text[:start] + "[sample]\ncells = [\n" + listed + text[end:])
    return path


def test_project_sample(project):
    assert len(project.sample) == 10
    assert "sky130_fd_sc_hd__lpflow_isobufsrc_1" in project.sample
    assert "sky130_fd_sc_hd__lpflow_clkbufkapwr_1" in project.sample
    assert "sky130_fd_sc_hd__lpflow_bleeder_1" in project.sample
    assert names(project.studied()) == set(project.sample)
    assert names(project.studied(every=True)) == names(project.cells)
    assert FLOATING not in project.sample
    hdll = load(ROOT / "utdrip-hdll.toml")
    assert names(hdll.studied()) == set(hdll.sample) == {
        "sky130_fd_sc_hdll__inputiso1p_1", "sky130_fd_sc_hdll__isobufsrc_4",
        "sky130_fd_sc_hdll__isobufsrc_1"}
    assert names(hdll.studied(every=True)) == names(hdll.cells)


def test_sample_of_an_unconfigured_cell_is_refused(tmp_path, project):
    path = sample_rewritten(tmp_path, project.sample + ["sky130_fd_sc_hd__lpflow_made_up_1"])
    with pytest.raises(ConfigError, match="not configured.*lpflow_made_up_1"):
        load(path)


def test_empty_sample_is_refused(tmp_path):
    with pytest.raises(ConfigError, match=r"\[sample\] names no cell"):
        load(sample_rewritten(tmp_path, []))


def test_sample_without_a_cell_at_a_corner_is_refused(tmp_path):
    # the hot corners characterise the named library alone
    with pytest.raises(ConfigError, match="no cell of a library characterised at tt_150C_1v80"):
        load(sample_rewritten(tmp_path, [OUTSIDE]))


def test_sentence_names_the_sample(project):
    text = project.scope_sentence(False)
    assert "sample of utdrip.toml (10 of 34 cells)" in text
    assert "lpflow_lsbuf_lh_hl_isowell_tap_1" in text and "lpflow_lsbuf_lh_isowell_4" not in text
    assert "every configured cell (34)" in project.scope_sentence(True)


# SOLVER STUDY
def table(label="A=0"):
    return {(label, name): (True, "", {"VPWR": 2e-12}, 3.2e-12, {"VPWR": 3.2e-12})
            for name in OBSERVATIONS}


@pytest.mark.parametrize("every", [False, True])
def test_solver_study_runs_the_sample_or_every_cell(monkeypatch, tmp_path, project, every):
    ran = set()

    def simulate(config_path, corner, cell, *args):
        ran.add((corner, cell))
        return [], 0.0

    monkeypatch.setattr(study, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(states, "simulate", simulate)
    monkeypatch.setattr(study, "observation_table", lambda *args: table())
    out = tmp_path / "tolerance.md"
    study.run_study(CONFIG, 1, out, every=every)

    gmin_corners, tolerance_corners = study.study_corners(project)
    assert "ss_n40C_1v28" in gmin_corners and "ss_n40C_1v28" in tolerance_corners
    for corner in project.corners:
        wanted = (names(project.studied(every)) & names(project.proved_at(corner))
                  if corner.name in gmin_corners else set())
        assert {cell for name, cell in ran if name == corner.name} == wanted
    text = out.read_text()
    if every:
        assert "every configured cell (34)" in text
    else:
        assert "lpflow_lsbuf_lh_isowell_tap_1" in text and "lsbuf_lh_isowell_tap_2" not in text
        assert "This run took the study sample alone." in text


# PLAIN NETLIST STUDY
@pytest.mark.parametrize("flags, every", [([], False), (["--every-cell"], True)])
def test_plain_study_runs_the_sample_or_every_cell(monkeypatch, project, flags, every):
    found = {}

    def run_corners(config_path, corners, cells, workers, build, netlists, whole, merge):
        found.update(corners=corners, cells=cells, build=build, merge=merge)
        return {}

    monkeypatch.setattr(states, "run_corners", run_corners)
    assert states.main(["--plain", "-j", "1"] + flags) == 0
    assert set(found["cells"]) == names(project.studied(every))
    assert (FLOATING in found["cells"]) is every
    assert found["build"].name == "plain" and found["merge"] is False
    assert found["corners"] == ["tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"]


def test_every_cell_without_plain_is_refused(monkeypatch, capsys):
    monkeypatch.setattr(states, "run_corners", lambda *args, **keywords: pytest.fail("ran"))
    assert states.main(["--every-cell"]) == 2
    assert "plain netlist study" in capsys.readouterr().err


def test_plain_table_holds_only_the_cells_of_its_run(tmp_path):
    path = tmp_path / "table.csv"
    columns = ["corner", "cell", "state"]
    order = ["first", "second", "third"]
    states.write_merged(path, [{"corner": "tt", "cell": "second", "state": "A=0"}],
                        columns, order, order)
    states.write_merged(path, [{"corner": "tt", "cell": "first", "state": "A=0"}],
                        columns, ["first"], ["first"])
    assert path.read_text().splitlines()[1:] == ["tt,first,A=0"]


# LOW-SUPPLY STUDY
def test_low_supply_study_takes_the_sample_or_every_shifter(project):
    every = names(lowsupply.shifters(project))
    sampled = names(lowsupply.shifters(project, every=False))
    assert sampled == {"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"}
    assert every == {cell.name for cell in project.cells if "LOWLVPWR" in cell.pg_types}
    assert FLOATING in every and OUTSIDE in every


# TEMPERATURE STUDY
@pytest.mark.parametrize("flags, every", [([], False), (["--every-cell"], True)])
def test_temperature_study_sweeps_the_sample_or_every_cell(monkeypatch, project, flags, every):
    swept = []

    def simulate_cell(config_path, process, cell, run_root):
        swept.append((process, cell))
        return CellRun(process, cell, [], 0.0, 1)

    def write_steps(path, runs):
        raise Stop

    monkeypatch.setattr(temperature, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(temperature, "simulate_cell", simulate_cell)
    monkeypatch.setattr(temperature, "load_kit", lambda path, cells: (None, "not read"))
    monkeypatch.setattr(temperature, "write_steps", write_steps)
    with pytest.raises(Stop):
        temperature.main(["-j", "1"] + flags)
    for process in project.temperature["processes"]:
        assert {cell for name, cell in swept if name == process} == \
            names(project.studied(every))


def test_kit_grading_at_100_c_names_the_cells_not_swept(project):
    from utdrip.temperature.kit import grade_kit
    from utdrip.temperature.report import kit_section

    process = project.corner("ff_100C_1v95")
    found = grade_kit(process, [], None, "not read", unswept=[OUTSIDE])
    assert found.unswept == [OUTSIDE]
    text = "\n".join(kit_section(project, [process], [found]))
    assert "Not in the study sample, so not swept and not graded here: " \
           "lpflow_lsbuf_lh_isowell_tap_2." in text


# MODEL-LOAD CHECK
@pytest.mark.parametrize("every", [False, True])
def test_load_check_runs_the_sample_or_every_cell(monkeypatch, tmp_path, project, every):
    ran = set()

    def simulate(config_path, corner, cell, run_root, *args):
        ran.add(cell)
        return [], 0.0

    monkeypatch.setattr(models, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(states, "simulate", simulate)
    monkeypatch.setattr(models, "compare_blocks", lambda generated, whole: (1, 0.0, ""))
    results = models.check_load(CONFIG, "ss_n40C_1v60", 1, tmp_path, every=every)
    assert ran == set(results) == cells_at(project, "ss_n40C_1v60", every)


# DISAGREEMENT STUDY
def graded_row(cell, label, total, shipped):
    return {"cell": cell, "state": label, "total_W": total, "shipped_W": shipped, "digit": 5,
            "error_pct": 100.0 * (total - shipped) / shipped}


def sweep_of(total):
    return [(celsius, total * 2 ** ((celsius - 25.0) / 10.0), "")
            for celsius in (-40.0, 25.0, 100.0, 175.0)]


def test_state_outside_the_sample_is_listed_as_not_swept(project):
    corner = project.corner("tt_025C_1v80")
    rows = [graded_row(SAMPLED, "A=0 SLEEP=0", 2e-12, 4e-12),
            graded_row(OUTSIDE, "A=1", 3e-12, 6e-12)]
    grade = SimpleNamespace(rows=rows, median_pct=50.0)
    steps = {("tt_025C_1v80", SAMPLED, "A=0 SLEEP=0"): sweep_of(2e-12)}
    lines, summary = disagreement.temperature_part(project, corner, grade, steps,
                                                   ["tt_025C_1v80"])
    text = "\n".join(lines)
    assert "| lpflow_lsbuf_lh_isowell_tap_2 | A=1 | 6 | 3 | | not swept, not in the study sample |" \
        in text
    assert "sample of utdrip.toml (10 of 34 cells)" in text
    assert (summary["states"], summary["not_swept"], summary["met"]) == (1, 1, 1)


def test_sampled_state_without_a_sweep_still_fails(project):
    corner = project.corner("tt_025C_1v80")
    rows = [graded_row(SAMPLED, "A=0 SLEEP=0", 2e-12, 4e-12)]
    grade = SimpleNamespace(rows=rows, median_pct=50.0)
    with pytest.raises(StudyError, match="no sweep of .*isobufsrc_4 A=0 SLEEP=0"):
        disagreement.temperature_part(project, corner, grade, {}, ["tt_025C_1v80"])


# COMPARE
def test_cells_a_study_did_not_run_on(project):
    expected = project.cells_at(project.corner("tt_025C_1v80"))
    ran = set(project.sample)
    missing = report.not_run(project, expected, ran, "plain netlist study")
    assert names(missing) == names(project.cells) - ran
    lines = report.sample_lines(project, missing)
    assert "Not in the study sample, so not run here: " in lines[0]
    assert "lpflow_lsbuf_lh_isowell_4" in lines[0].split("not run here")[1]
    with pytest.raises(ValueError, match="plain netlist study has no rows of lpflow_isobufsrc_4"):
        report.not_run(project, expected, ran - {SAMPLED}, "plain netlist study")


def test_failed_plain_state_is_reported(project):
    extracted = SimpleNamespace(rows=[
        {"cell": FLOATING, "state": "A=0", "total_W": 2e-12, "status": "pass", "reason": ""},
        {"cell": FLOATING, "state": "A=1", "total_W": 4e-10, "status": "pass", "reason": ""}],
        median_pct=30.0)
    reason = "no accepted observation; op: X at 0.4928 V, expected 0 V"
    plain = SimpleNamespace(rows=[
        {"cell": FLOATING, "state": "A=0", "total_W": None, "status": "fail", "reason": reason,
         "error_pct": None, "digit": None},
        {"cell": FLOATING, "state": "A=1", "total_W": 4e-10, "status": "pass", "reason": "",
         "error_pct": 10.0, "digit": 5}], median_pct=None)
    lines = report.plain_section(extracted, plain, report.sample_lines(project, []))
    assert f"| lpflow_lsbuf_lh_isowell_4 | A=0 | 2.000 |  |  |  |  | fail {reason} |" in lines
    assert "1 plain states failed and are not graded: lpflow_lsbuf_lh_isowell_4 A=0." in lines
    assert lines[-1] == "No plain state is graded, so the plain netlist has no kit median."


def test_study_leaves_out_what_a_corner_leaves_out(project):
    # at ss the NAND-stack states of two isolation cells fail their screen at every limit
    found = study.studied_at(project, every=True)
    left = {"sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1"}
    assert not left & names(found["ss_n40C_1v60"])
    assert left <= names(found["tt_025C_1v80"])
    assert len(found["ss_n40C_1v60"]) == len(found["tt_025C_1v80"]) - 2


def test_solver_study_reads_the_states_stage_at_the_configured_settings(monkeypatch, tmp_path,
                                                                        project):
    # the run at the corner's own gmin and the utdrip.toml tolerances is the states stage's
    # session, read again from its folder once per cell and corner; every other run is the
    # study's own
    calls = []

    def simulate(config_path, corner, cell, run_root, gmin, tolerances, netlists, resolve,
                 reuse):
        calls.append((corner, cell, Path(run_root).name, gmin, tolerances, reuse))
        return [], 0.0

    monkeypatch.setattr(study, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(states, "simulate", simulate)
    monkeypatch.setattr(study, "observation_table", lambda *args: table())
    study.run_study(CONFIG, 1, tmp_path / "tolerance.md")
    held = [call for call in calls if call[2] == "states"]
    own = [call for call in calls if call[2] != "states"]
    assert all(call[5] is True and call[4] is None and call[3] == 1e-18 for call in held)
    assert len(held) == len({(call[0], call[1]) for call in held})
    assert all(call[5] is False for call in own)
    assert not any(call[3] == 1e-18 and (call[4] is None or call[4] == {
        "reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-19}) for call in own)
    assert ("ss_n40C_1v28", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "abstol_1e-20", 1e-18,
            {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-20}, False) in own
