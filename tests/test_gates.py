import json
from pathlib import Path

import pytest

from utdrip import gates
from utdrip.config import ConfigError, load
from utdrip.gates import GateError, check, read_pending, read_summary

CASES = Path(__file__).parent / "cases" / "gates"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
RELEASED, LEFT_OUT, HOT = "ss_n40C_1v60", "tt_025C_1v80", "tt_150C_1v80"
TT_ROW = f"lpflow:liberty:{LEFT_OUT}/present"
SPECIFIED = {"signoff/lpflow.toml": [INPUTISO, ISOBUF, CLKINV]}
HOT_SIGNOFF = "signoff/lpflow-hot.toml"


def present(cell, corner=RELEASED):
    return f"lpflow:liberty:{cell}/{corner}/present"


@pytest.fixture
def config():
    return load(CASES / "gates.toml")


@pytest.fixture
def pending():
    return read_pending(CASES / "pending")


@pytest.fixture
def summaries(config):
    limit = config.grade["kit_median_max_pct"]
    return {RELEASED: {"shipped": True, "median_pct": 27.2, "limit_pct": limit, "graded": 6},
            LEFT_OUT: {"shipped": True, "median_pct": 77.6, "limit_pct": limit, "graded": 6},
            HOT: {"shipped": False, "median_pct": None, "limit_pct": limit, "graded": 0}}


def write_summary(build, corner, **summary):
    path = Path(build) / "compare" / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary))
    return path


def failing(config, pending, summaries, *words):
    failures = check(config, pending, summaries, SPECIFIED)
    return any(all(word in failure for word in words) for failure in failures)


# PENDING LIST
def test_pending_skips_comments_and_blanks(pending):
    assert pending == {present(INPUTISO): "not characterised yet",
                       present(INPUTISO, HOT): "not characterised yet",
                       TT_ROW: "left out: kit median 77.6% over the 50% limit"}


@pytest.mark.parametrize("text, words", [
    ("utdrip:stage:proof\n", "a key and a reason"),
    ("utdrip:stage:proof    \n", "a key and a reason"),
    ("utdrip:stage:proof  not built\nutdrip:stage:proof  not built either\n", "stands twice"),
])
def test_pending_rejects(tmp_path, text, words):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(GateError, match=words):
        read_pending(path)


def test_pending_missing(tmp_path):
    with pytest.raises(GateError, match="missing"):
        read_pending(tmp_path / "pending")


# SUMMARY
def test_summary_reads(tmp_path):
    write_summary(tmp_path, RELEASED, shipped=True, median_pct=27.2, limit_pct=50.0, graded=6)
    assert read_summary(RELEASED, tmp_path)["median_pct"] == 27.2
    write_summary(tmp_path, HOT, shipped=False, median_pct=None, limit_pct=50.0, graded=0)
    assert read_summary(HOT, tmp_path)["median_pct"] is None


def test_summary_missing(tmp_path):
    with pytest.raises(GateError, match="make compare"):
        read_summary(RELEASED, tmp_path)


@pytest.mark.parametrize("summary, words", [
    ({"shipped": True, "limit_pct": 50.0, "graded": 6}, "no median_pct"),
    ({"median_pct": 27.2, "limit_pct": 50.0, "graded": 6}, "no shipped"),
    ({"shipped": True, "median_pct": 27.2, "limit_pct": 50.0, "graded": 0}, "0 graded states"),
    ({"shipped": True, "median_pct": None, "limit_pct": 50.0, "graded": 6}, "6 graded states"),
])
def test_summary_rejects(tmp_path, summary, words):
    write_summary(tmp_path, RELEASED, **summary)
    with pytest.raises(GateError, match=words):
        read_summary(RELEASED, tmp_path)


# CORNERS
def test_clean_case_passes(config, pending, summaries):
    assert check(config, pending, summaries, SPECIFIED) == []


@pytest.mark.parametrize("median, fails", [(50.01, True), (50.0, False), (49.99, False)])
def test_released_median_against_limit(config, pending, summaries, median, fails):
    summaries[RELEASED]["median_pct"] = median
    assert failing(config, pending, summaries, RELEASED, "is released but") == fails


def test_released_corner_keeps_no_row(config, pending, summaries):
    pending[f"lpflow:liberty:{RELEASED}/present"] = "left out: kit median 27.2%"
    assert failing(config, pending, summaries, RELEASED, "still stands")


@pytest.mark.parametrize("median", [50.0, 49.9])
def test_left_out_within_limit(config, pending, summaries, median):
    summaries[LEFT_OUT]["median_pct"] = median
    pending[TT_ROW] = f"left out: kit median {median:.1f}%"
    assert failing(config, pending, summaries, LEFT_OUT, "release it")


def test_left_out_needs_row(config, pending, summaries):
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "has no row")


@pytest.mark.parametrize("reason", [
    "left out: kit median 77.5% over the 50% limit",
    "left out: kit median 78% over the 50% limit",
    "left out: kit median 177.6% over the 50% limit",
])
def test_left_out_reason_gives_median(config, pending, summaries, reason):
    pending[TT_ROW] = reason
    assert failing(config, pending, summaries, TT_ROW, "measured median 77.6%")


def test_left_out_corner_needs_no_cell_rows(config, pending, summaries):
    pending[present(ISOBUF, LEFT_OUT)] = "left out with its corner"
    assert failing(config, pending, summaries, ISOBUF, "needs no row")


def test_accuracy_gate_never_pending(config, pending, summaries):
    pending["utdrip:gate:proof"] = "not met yet"
    assert failing(config, pending, summaries, "utdrip:gate:proof")


# CORNERS WITHOUT A SHIPPED TABLE
def test_corner_without_table_needs_no_median(config, pending, summaries):
    assert config.corner(HOT).extrapolated and not config.corner(HOT).shipped
    assert check(config, pending, summaries, SPECIFIED) == []


def test_corner_without_table_graded_all_the_same(config, pending, summaries):
    summaries[HOT] = dict(summaries[RELEASED])
    assert failing(config, pending, summaries, HOT, "not set as shipped")
    summaries[RELEASED]["shipped"] = False
    assert failing(config, pending, summaries, RELEASED, "is set as shipped")


def test_corner_without_table_that_the_kit_ships(config, pending, summaries):
    # tt_025C_1v80 set as shipping no table, while the kit has one
    corner = config.corner(LEFT_OUT)
    corner.shipped, corner.released = False, True
    summaries[LEFT_OUT] = dict(summaries[HOT])
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "the kit has")


def test_corner_without_table_keeps_no_row(config, pending, summaries):
    pending[f"lpflow:liberty:{HOT}/present"] = "no kit median"
    assert failing(config, pending, summaries, HOT, "still stands")


def test_corner_without_table_cannot_be_left_out(tmp_path):
    text = (CASES / "gates.toml").read_text().replace(
        "released = true\nshipped = false", "released = false\nreason = \"no median\"\nshipped = false")
    path = tmp_path / "gates.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match="can't be left out"):
        load(path)


def test_shipped_corner_with_nothing_graded_is_never_released(config, pending, summaries):
    summaries[RELEASED].update(median_pct=None, graded=0)
    assert failing(config, pending, summaries, RELEASED, "no cell-state can be graded")


def test_shipped_corner_with_nothing_graded_stands_left_out(config, pending, summaries):
    summaries[LEFT_OUT].update(median_pct=None, graded=0)
    pending[TT_ROW] = "left out: no cell-state can be graded, the kit ships no leakage group"
    assert check(config, pending, summaries, SPECIFIED) == []
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "has no row")


# CELLS
def test_unbuilt_cell_needs_row(config, pending, summaries):
    del pending[present(INPUTISO)]
    assert failing(config, pending, summaries, INPUTISO, "has no row")


def test_left_out_cell_needs_row(config, pending, summaries):
    config.corner(RELEASED).left_out = {ISOBUF: "misses the instance bound"}
    assert failing(config, pending, summaries, ISOBUF, "has no row")
    pending[present(ISOBUF)] = "misses the instance bound"
    assert check(config, pending, summaries, SPECIFIED) == []


def test_corner_judged_by_its_own_signoff(config, pending, summaries):
    # a corner with a signoff configuration of its own needs rows under that name, for the
    # cells that its own locked list names
    config.corner(HOT).signoff = HOT_SIGNOFF
    del pending[present(INPUTISO, HOT)]
    specified = dict(SPECIFIED, **{HOT_SIGNOFF: [ISOBUF, CLKINV]})
    assert check(config, pending, summaries, specified) == []
    specified[HOT_SIGNOFF] = [INPUTISO, ISOBUF, CLKINV]
    assert check(config, pending, summaries, specified) == [
        f"{INPUTISO} is not in the {HOT} library and has no row "
        f"lpflow-hot:liberty:{INPUTISO}/{HOT}/present"]
    pending[f"lpflow-hot:liberty:{INPUTISO}/{HOT}/present"] = "not characterised yet"
    assert check(config, pending, summaries, specified) == []


def test_left_out_cell_by_short_name_needs_row(config, pending, summaries):
    config.corner(RELEASED).left_out = {"lpflow_isobufsrc_4": "misses the instance bound"}
    assert failing(config, pending, summaries, ISOBUF, "has no row")


def test_built_cell_keeps_no_row(config, pending, summaries):
    pending[present(CLKINV)] = "not characterised yet"
    assert failing(config, pending, summaries, CLKINV, "is in the")


# MAIN
def test_main_without_summary(tmp_path, capsys):
    write_summary(tmp_path, RELEASED, shipped=True, median_pct=27.2, limit_pct=50.0, graded=6)
    argv = ["--config", str(CASES / "gates.toml"), "--pending", str(CASES / "pending"),
            "--build", str(tmp_path)]
    assert gates.main(argv) != 0
    error = capsys.readouterr().err
    assert f"{LEFT_OUT}.json is missing" in error and "make compare" in error
