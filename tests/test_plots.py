import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from utdrip.plots import histogram_figure, log_ratios, pp_points, write_plots

CORNER = "tt_025C_1v80"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"

# cell, state, utdrip total, shipped value (pW), digit
ROWS = [(CLKINV, "A=0", 1.0, 4.0, 1),
        (ISO, "A=0 SLEEP=1", 9.0, 3.0, 9),
        (ISO, "A=1 SLEEP=0", 5.0, 2.0, 9),
        (ISO, "A=1 SLEEP=1", 7.0, None, None)]


def rows(order=ROWS):
    return [{"cell": cell, "state": state, "total_W": total * 1e-12,
             "shipped_W": None if shipped is None else shipped * 1e-12, "digit": digit}
            for cell, state, total, shipped, digit in order]


def grade(table):
    return SimpleNamespace(corner=CORNER, rows=table)


def test_log_ratios():
    ratios = log_ratios(rows())
    assert ratios == pytest.approx([-0.6020600, 0.4771213, 0.3979400], rel=1e-6, abs=0)
    assert ratios[0] < 0 < ratios[1]


def test_histogram_plots_the_ratios():
    figure = histogram_figure(CORNER, rows())
    axes = figure.axes[0]
    assert CORNER in axes.get_title()
    assert "decades" in axes.get_xlabel()

    # One stacked bar of height one for each state, at its own log ratio
    bars = [patch for patch in axes.patches if patch.get_height() > 0]
    assert len(bars) == 3
    for bar, ratio in zip(bars, log_ratios(rows())):
        assert bar.get_x() <= ratio <= bar.get_x() + bar.get_width()
        assert bar.get_height() == pytest.approx(1.0, rel=1e-6, abs=0)

    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    assert labels[:3] == ["lpflow_clkinvkapwr_2: A=0", "lpflow_isobufsrc_4: A=0 SLEEP=1",
                          "lpflow_isobufsrc_4: A=1 SLEEP=0"]


def test_pp_points():
    # utdrip 1 9 5 and shipped 4 3 2 pW, so rank / 4 at the pooled values 1 2 3 4 5 9
    expected = [(1.0, 0.0, 0.25), (2.0, 0.25, 0.25), (3.0, 0.5, 0.25),
                (4.0, 0.75, 0.25), (5.0, 0.75, 0.5), (9.0, 0.75, 0.75)]
    for order in (ROWS, ROWS[::-1]):
        points = pp_points(rows(order))
        assert [value * 1e12 for value, _, _ in points] == pytest.approx([value for value, _, _ in expected], rel=1e-6, abs=0)
        assert [(shipped, utdrip) for _, shipped, utdrip in points] == [(shipped, utdrip) for _, shipped, utdrip in expected]


def test_write_plots(tmp_path):
    paths = write_plots(grade(rows()), tmp_path / "plots")
    assert [path.name for path in paths] == [f"hist_{CORNER}.png", f"pp_{CORNER}.png"]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n")
        assert len(data) < 60_000
        assert b"Software" not in data
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == sorted(path.name for path in paths)


def test_identical_bytes(tmp_path):
    first = write_plots(grade(rows()), tmp_path / "first")
    second = write_plots(grade(rows()), tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()


def test_no_graded_row(tmp_path):
    table = [dict(row, digit=None) for row in rows()]
    with pytest.raises(ValueError, match="no graded state"):
        write_plots(grade(table), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_bad_row_writes_nothing(tmp_path):
    out = tmp_path / "plots"
    out.mkdir()
    table = rows()
    table[2]["shipped_W"] = math.nan
    with pytest.raises(ValueError, match="shipped_W"):
        write_plots(grade(table), out)
    assert list(out.iterdir()) == []


def test_replaces_an_old_plot(tmp_path):
    old = tmp_path / f"pp_{CORNER}.png"
    old.write_bytes(b"old")
    paths = write_plots(grade(rows()), tmp_path)
    assert Path(paths[1]).read_bytes().startswith(b"\x89PNG")
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"hist_{CORNER}.png", f"pp_{CORNER}.png"]


# TWO LIBRARIES
def with_libraries(table, section_cells):
    return [row | {"library": "section" if row["cell"] in section_cells else "named"}
            for row in table]


def test_libraries_marked_apart_in_the_histogram():
    from utdrip.plots import library_styles
    table = with_libraries(rows(), {ISO})
    figure = histogram_figure(CORNER, table, ["named", "section"])
    bars = [container for container in figure.axes[0].containers]
    assert [bool(container.patches[0].get_hatch()) for container in bars] == [False, True, True]
    labels = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert "lpflow_clkinvkapwr_2: A=0" in labels
    assert labels[:2] == ["named library", "section library"]
    # the section keeps its marking with no named row graded, and in either row order
    alone = [row for row in table if row["library"] == "section"]
    assert library_styles(alone, ["named", "section"]) == {"section": 1}
    assert library_styles(alone[::-1], ["named", "section"]) == {"section": 1}
    assert library_styles(table[::-1], ["named", "section"]) == {"section": 1, "named": 0}


def test_libraries_marked_apart_in_the_pp_plot():
    from utdrip.plots import pp_figure
    figure = pp_figure(CORNER, with_libraries(rows(), {ISO}), ["named", "section"])
    markers = {line.get_marker() for line in figure.axes[0].lines if line.get_marker() != "None"}
    assert markers == {"o", "s", "D", "v"}


def test_row_of_an_unknown_library_fails():
    from utdrip.plots import library_styles
    with pytest.raises(ValueError, match="not configured"):
        library_styles(with_libraries(rows(), {ISO}), ["named"])


def test_a_total_of_zero_stays_out_of_the_log_ratios():
    zero = rows() + [{"cell": "made_up_decap", "state": "always", "total_W": 0.0,
                      "shipped_W": 3.24e-12, "digit": 1}]
    assert log_ratios(zero) == log_ratios(rows())
    assert len(pp_points(zero)) == len(pp_points(rows())) + 2
    histogram_figure(CORNER, zero)


def test_a_negative_total_is_refused():
    negative = rows() + [{"cell": "made_up_decap", "state": "always", "total_W": -1e-33,
                          "shipped_W": 3.24e-12, "digit": 1}]
    with pytest.raises(ValueError, match="not a positive power"):
        log_ratios(negative)
