import json
from pathlib import Path

import pytest

from utdrip import gates
from utdrip.config import ConfigError, load
from utdrip.gates import GateError, check, read_pending, read_summary, signoff_faults

CASES = Path(__file__).parent / "cases" / "gates"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
ISOBUF_1 = "sky130_fd_sc_hd__lpflow_isobufsrc_1"        # section, built
CLKINV_1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"      # section, not built
RELEASED, LEFT_OUT, HOT = "ss_n40C_1v60", "tt_025C_1v80", "tt_150C_1v80"
TT_ROW = f"lpflow:liberty:{LEFT_OUT}/present"
SIGNOFF = "signoff/lpflow.toml"
HOT_SIGNOFF = "signoff/lpflow-hot.toml"
SPECIFIED = {SIGNOFF: [INPUTISO, ISOBUF, CLKINV, ISOBUF_1, CLKINV_1],
             HOT_SIGNOFF: [INPUTISO, ISOBUF, CLKINV]}


def present(cell, corner=RELEASED, name="lpflow"):
    return f"{name}:liberty:{cell}/{corner}/present"


@pytest.fixture
def config():
    return load(CASES / "gates.toml")


@pytest.fixture
def pending():
    return read_pending(CASES / "pending")


def library(median, graded, cells):
    return {"median_pct": median, "graded": graded,
            "cells": {cell: {"graded": count, "median_pct": own} for cell, (count, own) in cells.items()}}


@pytest.fixture
def summaries(config):
    limit = config.grade["kit_median_max_pct"]
    return {RELEASED: {"shipped": True, "limit_pct": limit, "libraries": {
                "named": library(27.2, 6, {CLKINV: (2, 20.0), ISOBUF: (4, 30.0)}),
                "section": library(61.3, 4, {ISOBUF_1: (4, 58.4)})}},
            LEFT_OUT: {"shipped": True, "limit_pct": limit, "libraries": {
                "named": library(77.6, 6, {CLKINV: (2, 70.0), ISOBUF: (4, 80.0)}),
                "section": library(58.0, 4, {ISOBUF_1: (4, 58.0)})}},
            HOT: {"shipped": False, "limit_pct": limit, "libraries": {}}}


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
    assert list(pending) == [present(INPUTISO), present(CLKINV_1), present(ISOBUF_1),
                             present(INPUTISO, HOT, "lpflow-hot"), TT_ROW]
    assert pending[present(INPUTISO)] == "not characterised yet"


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
def test_summary_reads(tmp_path, summaries):
    write_summary(tmp_path, RELEASED, **summaries[RELEASED])
    assert read_summary(RELEASED, tmp_path)["libraries"]["named"]["median_pct"] == 27.2
    write_summary(tmp_path, HOT, **summaries[HOT])
    assert read_summary(HOT, tmp_path)["libraries"] == {}


def test_summary_missing(tmp_path):
    with pytest.raises(GateError, match="make compare"):
        read_summary(RELEASED, tmp_path)


@pytest.mark.parametrize("change, words", [
    (lambda summary: summary.pop("libraries"), "no libraries"),
    (lambda summary: summary.pop("shipped"), "no shipped"),
    (lambda summary: summary["libraries"]["named"].pop("median_pct"), "named has no median_pct"),
    (lambda summary: summary["libraries"]["named"].update(graded=0), "0 graded states"),
    (lambda summary: summary["libraries"]["section"].update(median_pct=None), "4 graded states"),
])
def test_summary_rejects(tmp_path, summaries, change, words):
    change(summaries[RELEASED])
    write_summary(tmp_path, RELEASED, **summaries[RELEASED])
    with pytest.raises(GateError, match=words):
        read_summary(RELEASED, tmp_path)


def test_summary_garbled(tmp_path):
    path = write_summary(tmp_path, RELEASED)
    path.write_text('{"shipped": true, "libraries": ')
    with pytest.raises(GateError, match="not readable"):
        read_summary(RELEASED, tmp_path)


# RELEASE PER LIBRARY
def test_clean_case_passes(config, pending, summaries):
    # named released and section left out at ss
    assert check(config, pending, summaries, SPECIFIED) == []


def release_section_only(config, pending, summaries):
    """ss the other way round: the section released and the named library left out."""
    corner = config.corner(RELEASED)
    corner.release["named"].released, corner.release["named"].reason = False, "over the limit"
    corner.release["section"].released = True
    summaries[RELEASED]["libraries"]["named"]["median_pct"] = 61.0
    summaries[RELEASED]["libraries"]["section"]["median_pct"] = 27.0
    del pending[present(ISOBUF_1)]
    pending[present(CLKINV)] = "left out with the named library, kit median 61.0%; its own 20.0%"
    pending[present(ISOBUF)] = "left out with the named library, kit median 61.0%; its own 30.0%"


def test_section_released_and_named_left_out(config, pending, summaries):
    release_section_only(config, pending, summaries)
    assert check(config, pending, summaries, SPECIFIED) == []
    del pending[present(ISOBUF)]
    assert check(config, pending, summaries, SPECIFIED) == [
        f"{ISOBUF} is not in the {RELEASED} libraries and has no row {present(ISOBUF)}"]


@pytest.mark.parametrize("library", ["named", "section"])
@pytest.mark.parametrize("median, fails", [(50.01, True), (50.0, False), (49.99, False)])
def test_released_median_against_limit(config, pending, summaries, library, median, fails):
    if library == "section":
        release_section_only(config, pending, summaries)
    summaries[RELEASED]["libraries"][library]["median_pct"] = median
    assert failing(config, pending, summaries, f"library {library} is released", "limit") == fails


@pytest.mark.parametrize("library", ["named", "section"])
@pytest.mark.parametrize("median, fails", [(50.01, False), (50.0, True), (49.99, True)])
def test_left_out_library_that_now_passes(config, pending, summaries, library, median, fails):
    if library == "named":
        release_section_only(config, pending, summaries)
        for cell in (CLKINV, ISOBUF):
            pending[present(cell)] = pending[present(cell)].replace("61.0%", f"{median:.1f}%")
    else:
        pending[present(ISOBUF_1)] = pending[present(ISOBUF_1)].replace("61.3%", f"{median:.1f}%")
    summaries[RELEASED]["libraries"][library]["median_pct"] = median
    assert failing(config, pending, summaries, f"library {library} is left out", "release it") == fails


@pytest.mark.parametrize("library", ["named", "section"])
def test_left_out_corner_within_limit(config, pending, summaries, library):
    summaries[LEFT_OUT]["libraries"][library]["median_pct"] = 49.9
    pending[TT_ROW] = pending[TT_ROW].replace(
        "77.6%" if library == "named" else "58.0%", "49.9%")
    assert failing(config, pending, summaries, LEFT_OUT, f"library {library}", "release it")


def test_released_corner_keeps_no_row(config, pending, summaries):
    pending[f"lpflow:liberty:{RELEASED}/present"] = "left out: kit median 27.2%"
    assert failing(config, pending, summaries, RELEASED, "still stands")


def test_left_out_needs_row(config, pending, summaries):
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "has no row")


@pytest.mark.parametrize("reason, library", [
    ("left out: kit median 77.5% (named) and 58.0% (section)", "named"),
    ("left out: kit median 78% (named) and 58.0% (section)", "named"),
    ("left out: kit median 177.6% (named) and 58.0% (section)", "named"),
    ("left out: kit median 77.6% (named) and 58% (section)", "section"),
])
def test_left_out_reason_gives_each_median(config, pending, summaries, reason, library):
    pending[TT_ROW] = reason
    assert failing(config, pending, summaries, TT_ROW, "measured median", f"library {library}")


def test_left_out_corner_needs_no_cell_rows(config, pending, summaries):
    pending[present(ISOBUF, LEFT_OUT)] = "left out with its corner"
    assert failing(config, pending, summaries, ISOBUF, "needs no row")


def test_accuracy_gate_never_pending(config, pending, summaries):
    pending["utdrip:gate:proof"] = "not met yet"
    assert failing(config, pending, summaries, "utdrip:gate:proof")


def test_findings_without_a_library(config, pending, summaries):
    del summaries[RELEASED]["libraries"]["section"]
    assert failing(config, pending, summaries, "give no kit median for library section")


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
    corner.shipped = False
    for entry in corner.release.values():
        entry.released = True
    summaries[LEFT_OUT] = dict(summaries[HOT])
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "the kit has")


def test_corner_without_table_keeps_no_row(config, pending, summaries):
    pending[f"lpflow-hot:liberty:{HOT}/present"] = "no kit median"
    assert failing(config, pending, summaries, HOT, "still stands")


def test_corner_without_table_cannot_be_left_out(tmp_path):
    text = (CASES / "gates.toml").read_text().replace(
        "release.named = {released = true}\nshipped = false",
        "release.named = {released = false, reason = \"no median\"}\nshipped = false")
    path = tmp_path / "gates.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match="can't be left out"):
        load(path)


def test_shipped_library_with_nothing_graded_is_never_released(config, pending, summaries):
    summaries[RELEASED]["libraries"]["named"].update(median_pct=None, graded=0)
    assert failing(config, pending, summaries, "library named is released", "no kit median")


def test_shipped_corner_with_nothing_graded_stands_left_out(config, pending, summaries):
    for found in summaries[LEFT_OUT]["libraries"].values():
        found.update(median_pct=None, graded=0)
    pending[TT_ROW] = "left out: no cell-state can be graded, the kit ships no leakage group"
    assert check(config, pending, summaries, SPECIFIED) == []
    del pending[TT_ROW]
    assert failing(config, pending, summaries, LEFT_OUT, "has no row")


# CELLS
def test_unbuilt_cell_needs_row(config, pending, summaries):
    del pending[present(INPUTISO)]
    assert failing(config, pending, summaries, INPUTISO, "has no row")
    del pending[present(CLKINV_1)]
    assert failing(config, pending, summaries, CLKINV_1, "has no row")


def test_cell_of_a_left_out_library_needs_row(config, pending, summaries):
    del pending[present(ISOBUF_1)]
    assert check(config, pending, summaries, SPECIFIED) == [
        f"{ISOBUF_1} is not in the {RELEASED} libraries and has no row {present(ISOBUF_1)}"]


@pytest.mark.parametrize("reason, words", [
    ("left out with the section library, kit median 61.2%; its own median 58.4%", "61.3% of library section"),
    ("left out with the section library, kit median 61.3%; its own median 58.5%", "own median 58.4%"),
    ("left out with the section library", "61.3% of library section"),
])
def test_cell_row_gives_both_medians(config, pending, summaries, reason, words):
    pending[present(ISOBUF_1)] = reason
    assert failing(config, pending, summaries, present(ISOBUF_1), words)


def test_left_out_cell_needs_row(config, pending, summaries):
    config.corner(RELEASED).left_out = {ISOBUF: "misses the instance bound"}
    assert failing(config, pending, summaries, ISOBUF, "has no row")
    pending[present(ISOBUF)] = "misses the instance bound"
    assert check(config, pending, summaries, SPECIFIED) == []


def test_corner_judged_by_its_own_signoff(config, pending, summaries):
    # a corner with a signoff configuration of its own needs rows under that name, for the
    # cells that its own locked list names
    del pending[present(INPUTISO, HOT, "lpflow-hot")]
    assert check(config, pending, summaries, SPECIFIED) == [
        f"{INPUTISO} is not in the {HOT} libraries and has no row "
        f"{present(INPUTISO, HOT, 'lpflow-hot')}"]
    specified = dict(SPECIFIED, **{HOT_SIGNOFF: [ISOBUF, CLKINV]})
    assert check(config, pending, summaries, specified) == []


def test_left_out_cell_by_short_name_needs_row(config, pending, summaries):
    config.corner(RELEASED).left_out = {"lpflow_isobufsrc_4": "misses the instance bound"}
    assert failing(config, pending, summaries, ISOBUF, "has no row")


def test_built_cell_keeps_no_row(config, pending, summaries):
    pending[present(CLKINV)] = "not characterised yet"
    assert failing(config, pending, summaries, CLKINV, "is in the")


# SIGNOFF LIB LISTS
def listed(corners):
    return {SIGNOFF: corners, HOT_SIGNOFF: {HOT: [f"build/lib/{HOT}/utdrip_lpflow_{HOT}.lib"]}}


def written(tmp_path, *names):
    for name in names:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library () {}\n")


SS_NAMED = f"build/lib/{RELEASED}/utdrip_lpflow_{RELEASED}.lib"
SS_SECTION = f"build/lib/{RELEASED}/utdrip_lpflow_section_{RELEASED}.lib"
HOT_NAMED = f"build/lib/{HOT}/utdrip_lpflow_{HOT}.lib"


def test_signoff_names_each_released_library(config, tmp_path):
    written(tmp_path, SS_NAMED, HOT_NAMED)
    lists = listed({RELEASED: [SS_NAMED]})
    assert signoff_faults(config, lists, tmp_path / "build", tmp_path) == []


def test_signoff_names_a_missing_library(config, tmp_path):
    written(tmp_path, HOT_NAMED)
    assert signoff_faults(config, listed({RELEASED: [SS_NAMED]}), tmp_path / "build", tmp_path) == [
        f"{SS_NAMED}, named by {SIGNOFF}, is missing; run 'make lib'"]


@pytest.mark.parametrize("names, words", [
    ([SS_NAMED, SS_SECTION], f"names {SS_SECTION} at {RELEASED}, which is no library released"),
    ([], f"does not name {SS_NAMED}"),
    ([f"build/lib/{RELEASED}/*.lib"], "by a glob"),
])
def test_signoff_lib_list_against_the_release(config, tmp_path, names, words):
    written(tmp_path, SS_NAMED, SS_SECTION, HOT_NAMED)
    faults = signoff_faults(config, listed({RELEASED: names}), tmp_path / "build", tmp_path)
    assert any(words in fault for fault in faults)


def test_signoff_lists_a_left_out_corner(config, tmp_path):
    written(tmp_path, SS_NAMED, HOT_NAMED)
    lists = listed({RELEASED: [SS_NAMED], LEFT_OUT: [f"build/lib/{LEFT_OUT}/utdrip_lpflow_{LEFT_OUT}.lib"]})
    assert any("which is no library released" in fault
               for fault in signoff_faults(config, lists, tmp_path / "build", tmp_path))


def test_signoff_configuration_garbled(tmp_path):
    path = tmp_path / "lpflow.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(GateError):
        gates.signoff_libs(path)
    with pytest.raises(GateError, match="missing"):
        gates.signoff_libs(tmp_path / "none.toml")


# MAIN
def test_main_without_summary(tmp_path, capsys, summaries):
    write_summary(tmp_path, RELEASED, **summaries[RELEASED])
    argv = ["--config", str(CASES / "gates.toml"), "--pending", str(CASES / "pending"),
            "--build", str(tmp_path)]
    assert gates.main(argv) != 0
    error = capsys.readouterr().err
    assert f"{LEFT_OUT}.json is missing" in error and "make compare" in error


# A SIGNOFF CONFIGURATION PER LIBRARY
NEW = "ss_n40C_1v28"
SECTION_SIGNOFF = "signoff/lpflow-section.toml"
SPLIT = {SIGNOFF: [INPUTISO, ISOBUF, CLKINV], SECTION_SIGNOFF: [ISOBUF_1, CLKINV_1],
         HOT_SIGNOFF: [INPUTISO, ISOBUF, CLKINV]}
NEW_CORNER = f'''[[corner]]
name = "{NEW}"
gmin = 1e-18
release.named = {{released = true}}
release.section = {{released = false, median_pct = 70.2, reason = "kit median 70.2% over the 50% limit"}}

'''


@pytest.fixture
def split(tmp_path):
    """The case with each library judged by a signoff configuration of its own, and a new
    corner, ss_n40C_1v28, whose name gives its process, temperature and supply."""
    text = (CASES / "gates.toml").read_text()
    text = text.replace('written = "utdrip_lpflow"\n',
                        f'written = "utdrip_lpflow"\nsignoff = "{SIGNOFF}"\n')
    text = text.replace('written = "utdrip_lpflow_section"\n',
                        f'written = "utdrip_lpflow_section"\nsignoff = "{SECTION_SIGNOFF}"\n')
    text = text.replace("# CORNERS\n", "# CORNERS\n" + NEW_CORNER)
    path = tmp_path / "gates.toml"
    path.write_text(text)
    return load(path)


@pytest.fixture
def split_pending():
    return read_pending(CASES / "pending-split")


@pytest.fixture
def split_summaries(summaries):
    found = json.loads(json.dumps(summaries))
    found[NEW] = {"shipped": True, "limit_pct": 50.0, "libraries": {
        "named": library(31.5, 6, {CLKINV: (2, 25.0), ISOBUF: (4, 33.0)}),
        "section": library(70.2, 4, {ISOBUF_1: (4, 70.2)})}}
    return found


def split_failures(config, pending, summaries):
    return check(config, pending, summaries, SPLIT)


def test_split_case_passes(split, split_pending, split_summaries):
    assert split.corner(NEW).vdd == 1.28 and split.corner(NEW).temp == -40.0
    assert split.signoff_configs(split.corner(NEW)) == {"named": SIGNOFF,
                                                        "section": SECTION_SIGNOFF}
    assert split_failures(split, split_pending, split_summaries) == []


@pytest.mark.parametrize("library", ["named", "section"])
@pytest.mark.parametrize("median, fails", [(50.01, True), (50.0, False), (49.99, False)])
def test_release_at_a_new_corner_against_limit(split, split_pending, split_summaries, library,
                                               median, fails):
    corner = split.corner(NEW)
    if library == "section":
        corner.release["section"].released = True
        del split_pending[f"lpflow-section:liberty:{NEW}/present"]
    split_summaries[NEW]["libraries"][library]["median_pct"] = median
    failures = split_failures(split, split_pending, split_summaries)
    assert any(f"library {library} is released at {NEW}" in failure for failure in failures) == fails
    assert all(NEW in failure for failure in failures)


@pytest.mark.parametrize("library, row", [
    ("named", f"lpflow:liberty:{NEW}/present"),
    ("section", f"lpflow-section:liberty:{NEW}/present"),
])
@pytest.mark.parametrize("median, fails", [(50.01, False), (50.0, True), (49.99, True)])
def test_left_out_at_a_new_corner_against_limit(split, split_pending, split_summaries, library,
                                                row, median, fails):
    corner = split.corner(NEW)
    if library == "named":
        corner.release["named"].released, corner.release["named"].reason = False, "over"
        del split_pending[f"lpflow:liberty:{INPUTISO}/{NEW}/present"]
    split_pending[row] = f"left out: kit median {median:.1f}% over the 50% limit"
    split_summaries[NEW]["libraries"][library]["median_pct"] = median
    failures = split_failures(split, split_pending, split_summaries)
    assert any(f"library {library} is left out at {NEW}" in failure and "release it" in failure
               for failure in failures) == fails


def test_left_out_library_stands_as_its_own_corner_row(split, split_pending, split_summaries):
    row = f"lpflow-section:liberty:{NEW}/present"
    del split_pending[row]
    assert split_failures(split, split_pending, split_summaries) == [
        f"{NEW} is left out and has no row {row}"]
    split_pending[row] = "left out: kit median 70.3% over the 50% limit"
    assert split_failures(split, split_pending, split_summaries) == [
        f"{row} does not give the measured median 70.2% of library section"]


def test_left_out_library_needs_no_cell_rows(split, split_pending, split_summaries):
    split_pending[f"lpflow-section:liberty:{ISOBUF_1}/{NEW}/present"] = "left out"
    assert split_failures(split, split_pending, split_summaries) == [
        f"{ISOBUF_1} at left-out {NEW} needs no row of its own"]


def test_released_library_keeps_no_corner_row(split, split_pending, split_summaries):
    split_pending[f"lpflow:liberty:{NEW}/present"] = "left out: kit median 31.5%"
    assert split_failures(split, split_pending, split_summaries) == [
        f"{NEW} is released and still stands as lpflow:liberty:{NEW}/present"]


def test_cell_left_out_by_name_at_a_new_corner(split, split_pending, split_summaries):
    split.corner(NEW).left_out = {"lpflow_isobufsrc_4": "A=0 SLEEP=1 fails its screen"}
    key = f"lpflow:liberty:{ISOBUF}/{NEW}/present"
    assert split_failures(split, split_pending, split_summaries) == [
        f"{ISOBUF} is not in the {NEW} libraries and has no row {key}"]
    split_pending[key] = "left out at ss_n40C_1v28: A=0 SLEEP=1 fails its screen"
    assert split_failures(split, split_pending, split_summaries) == []


def test_each_configuration_names_its_own_library(split, tmp_path):
    named = f"build/lib/{NEW}/utdrip_lpflow_{NEW}.lib"
    section = f"build/lib/{NEW}/utdrip_lpflow_section_{NEW}.lib"
    written(tmp_path, SS_NAMED, HOT_NAMED, named, section)
    split.corner(NEW).release["section"].released = True
    lists = {SIGNOFF: {RELEASED: [SS_NAMED], NEW: [named]},
             SECTION_SIGNOFF: {NEW: [section]}, HOT_SIGNOFF: {HOT: [HOT_NAMED]}}
    assert signoff_faults(split, lists, tmp_path / "build", tmp_path) == []
    lists[SIGNOFF][NEW] = [named, section]
    lists[SECTION_SIGNOFF][NEW] = []
    assert signoff_faults(split, lists, tmp_path / "build", tmp_path) == [
        f"{SIGNOFF} names {section} at {NEW}, which is no library released there",
        f"{SECTION_SIGNOFF} does not name {section}, released at {NEW}"]
