from types import SimpleNamespace

import pytest

from utdrip.compare import drive

ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_{}"


def row(size, state, total, shipped):
    return {"cell": ISO.format(size), "state": state, "total_W": total, "shipped_W": shipped}


def config(sizes, extra=()):
    cells = [SimpleNamespace(name=ISO.format(size)) for size in sizes]
    cells += [SimpleNamespace(name=name) for name in extra]
    return SimpleNamespace(cells_at=lambda corner: cells)


def test_families_need_two_drives():
    found = drive.families([ISO.format(4), ISO.format(1), ISO.format(16),
                            "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16",
                            "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"])
    assert found == {"lpflow_isobufsrc": [(1, ISO.format(1)), (4, ISO.format(4)),
                                          (16, ISO.format(16))]}


def test_ratios_to_the_weakest_drive():
    assert drive.ratios([2e-12, 3e-12, 8e-12]) == pytest.approx([1.0, 1.5, 4.0])
    assert drive.ratios([2e-12, None, 0.0]) == [1.0, None, None]


@pytest.mark.parametrize("first", [None, 0.0])
def test_no_ratio_without_a_weakest_figure(first):
    assert drive.ratios([first, 3e-12]) == [None, None]


def test_falls_in_both_orders():
    assert drive.falls([1.0, 2.0, 3.0]) == []
    assert drive.falls([1.0, 3.0, 2.0]) == [(1, 2)]
    assert drive.falls([3.0, 2.0, 2.0]) == [(0, 1)]
    assert drive.falls([1.0, None, 0.5]) == [(0, 2)]


def test_departure_takes_the_largest_in_both_orders():
    assert drive.departure([1.0, 2.0, 40.0], [1.0, 20.0, 40.0]) == pytest.approx((1.0, 1))
    assert drive.departure([1.0, 20.0, 4.0], [1.0, 20.0, 40.0]) == pytest.approx((1.0, 2))
    assert drive.departure([1.0, None], [1.0, None]) == pytest.approx((0.0, 0))
    assert drive.departure([None, None], [1.0, 2.0]) is None


def test_section_by_hand():
    rows = [row(1, "A=0", 2e-12, 10e-12), row(2, "A=0", 5e-12, 30e-12),
            row(4, "A=0", 4e-12, 80e-12)]
    lines, largest = drive.section(config([1, 2, 4]), None, rows)
    # _2: 5 / 2 = 2.5 ours, 30 / 10 = 3 shipped; _4: 4 / 2 = 2 ours, 80 / 10 = 8 shipped
    assert "| lpflow_isobufsrc | A=0 | 2 | 5.000 | 2.5 | 30.00 | 3 |" in lines
    assert "| lpflow_isobufsrc | A=0 | 4 | 4.000 | 2 | 80.00 | 8 |" in lines
    assert largest["drive"] == 4 and largest["ours"] == pytest.approx(2.0)
    assert largest["shipped"] == pytest.approx(8.0)
    assert largest["decades"] == pytest.approx(0.60206, abs=1e-5)
    assert "- lpflow_isobufsrc A=0, ours: _4 (4.000 pW) under _2 (5.000 pW)." in lines


def test_section_without_a_family():
    assert drive.section(config([1]), None, [row(1, "A=0", 1e-12, 1e-12)]) == (None, None)


def test_missing_state_fails():
    rows = [row(1, "A=0", 2e-12, 1e-12), row(1, "A=1", 2e-12, 1e-12), row(2, "A=0", 3e-12, 1e-12)]
    with pytest.raises(ValueError, match="isobufsrc_2 has no state A=1"):
        drive.section(config([1, 2]), None, rows)


def test_failed_state_leaves_its_ratio_blank():
    rows = [row(1, "A=0", None, 10e-12), row(2, "A=0", 5e-12, 30e-12)]
    lines, largest = drive.section(config([1, 2]), None, rows)
    assert "| lpflow_isobufsrc | A=0 | 2 | 5.000 |  | 30.00 | 3 |" in lines
    assert largest is None


@pytest.mark.parametrize("order", [1, -1])
def test_largest_departure_of_each_family_in_both_orders(order):
    buf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_{}"
    rows = [row(1, "A=0", 2e-12, 2e-12), row(2, "A=0", 4e-12, 40e-12)]
    rows += [{"cell": buf.format(size), "state": "A=0", "total_W": total, "shipped_W": shipped}
             for size, total, shipped in ((1, 1e-12, 1e-12), (2, 2e-12, 4e-12))]
    cells = [SimpleNamespace(name=name) for name in
             (ISO.format(1), ISO.format(2), buf.format(1), buf.format(2))][::order]
    lines, largest = drive.section(SimpleNamespace(cells_at=lambda corner: cells), None, rows)
    # isobufsrc: 2 against 20, one decade; clkbufkapwr: 2 against 4, log10(2)
    assert "| lpflow_isobufsrc | A=0 | 2 | 2 | 20 | 1.00 |" in lines
    assert "| lpflow_clkbufkapwr | A=0 | 2 | 2 | 4 | 0.30 |" in lines
    assert largest["family"] == "lpflow_isobufsrc"
