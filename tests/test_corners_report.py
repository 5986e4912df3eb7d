import json

import pytest

from utdrip.compare import corners
from utdrip.config import CONFIG, load

RUN = "python -m utdrip.compare --corner X, 2026-12-21 03:00 UTC"


@pytest.fixture
def config():
    return load(CONFIG)


def summary(corner, medians):
    libraries = {library: {"median_pct": median, "graded": 0 if median is None else 10,
                           "cells": {}} for library, median in medians.items()}
    return {"corner": corner.name, "shipped": corner.shipped, "limit_pct": 50.0,
            "libraries": libraries if corner.shipped else {}, "run": RUN}


@pytest.fixture
def summaries(config):
    found = {}
    for number, corner in enumerate(config.corners):
        found[corner.name] = summary(corner, {library: 40.0 + number for library in corner.release})
    return found


def write(build, summaries):
    folder = build / "compare"
    folder.mkdir(parents=True, exist_ok=True)
    for name, found in summaries.items():
        (folder / f"{name}.json").write_text(json.dumps(found))


def test_one_row_per_corner_and_library(config, summaries, tmp_path):
    write(tmp_path / "build", summaries)
    found = corners.main(config, tmp_path / "build", tmp_path / "reports")
    assert len(found) == sum(len(corner.release) for corner in config.corners)
    text = (tmp_path / "reports" / "corners.md").read_text()
    reason = config.corner("ss_n40C_1v28").release["section"].reason
    assert (f"| ss_n40C_1v28 | ss | -40 | 1.28 | section | 10 | 44.0% | left out, {reason} "
            f"| `{RUN}` |") in text
    assert "| tt_150C_1v80 | tt | 150 | 1.80 | named | 0 | none, no shipped table | released, model extrapolation |" in text
    assert (tmp_path / "reports" / "plots" / "corners.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("first, second", [(12.5, 97.0), (97.0, 12.5)])
def test_least_and_greatest_median_in_both_orders(config, summaries, tmp_path, first, second):
    for name in summaries:
        if summaries[name]["shipped"]:
            summaries[name]["libraries"]["section"]["median_pct"] = 60.0
    summaries["ss_n40C_1v35"]["libraries"]["section"]["median_pct"] = first
    summaries["ff_n40C_1v56"]["libraries"]["section"]["median_pct"] = second
    found = corners.rows(config, summaries)
    least, greatest = corners.extremes(found, "section")
    low, high = ("ss_n40C_1v35", "ff_n40C_1v56") if first < second else ("ff_n40C_1v56", "ss_n40C_1v35")
    assert (least["corner"], greatest["corner"]) == (low, high)
    assert (least["median_pct"], greatest["median_pct"]) == (min(first, second), max(first, second))


def test_library_with_no_median_anywhere_has_no_extremes(config, summaries):
    for name in summaries:
        if summaries[name]["shipped"]:
            summaries[name]["libraries"]["section"].update(median_pct=None, graded=0)
    assert corners.extremes(corners.rows(config, summaries), "section") == (None, None)


def test_missing_summary_fails(config, summaries, tmp_path):
    del summaries["ff_n40C_1v76"]
    write(tmp_path / "build", summaries)
    with pytest.raises(corners.CornersError, match="ff_n40C_1v76.json is missing"):
        corners.main(config, tmp_path / "build", tmp_path / "reports")


@pytest.mark.parametrize("change, words", [
    (lambda found: found.pop("run"), "has no run"),
    (lambda found: found["libraries"].pop("section"), "grades libraries \\['named'\\]"),
])
def test_garbled_summary_fails(config, summaries, tmp_path, change, words):
    change(summaries["ss_100C_1v40"])
    write(tmp_path / "build", summaries)
    with pytest.raises(corners.CornersError, match=words):
        corners.read_summaries(config, tmp_path / "build")


def test_unreadable_summary_fails(config, summaries, tmp_path):
    write(tmp_path / "build", summaries)
    (tmp_path / "build" / "compare" / "tt_100C_1v80.json").write_text('{"shipped": ')
    with pytest.raises(corners.CornersError, match="tt_100C_1v80.json is not readable"):
        corners.read_summaries(config, tmp_path / "build")


def test_limits_that_differ_fail(config, summaries, tmp_path):
    summaries["ss_100C_1v60"]["limit_pct"] = 40.0
    write(tmp_path / "build", summaries)
    with pytest.raises(corners.CornersError, match="different limits"):
        corners.main(config, tmp_path / "build", tmp_path / "reports")
