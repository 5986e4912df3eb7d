import shutil
from types import SimpleNamespace

import pytest

from conftest import NETLISTS
from utdrip import netlist
from utdrip.compare import rails

BUF16 = "sky130_fd_sc_hd__lpflow_clkbufkapwr_16"
KAPWR16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def subckt(cell):
    return netlist.parse(NETLISTS / f"{cell}.spice", cell)


def row(cell, state, kapwr, vpwr, passed=True):
    total = kapwr + vpwr if passed else None
    return {"cell": cell, "state": state, "total_W": total,
            "power_KAPWR_W": kapwr if passed else None, "power_VPWR_W": vpwr if passed else None}


def corner_of(config, names):
    cells = [config.cell(name) for name in names]
    return SimpleNamespace(name="ss_n40C_1v60"), SimpleNamespace(proved_at=lambda corner: cells)


# NETLIST
def test_clkbufkapwr_16_by_hand():
    # X0 to X6, X11, X14, X15, X18, X20, X22 to X24, X26, X30, X31, X33 and X34 end on KAPWR;
    # VPWR meets only wiring capacitance
    found = subckt(BUF16)
    assert rails.devices_on(found, "KAPWR") == ["20 × pfet_01v8_hvt 1/0.15"]
    assert rails.devices_on(found, "VPWR") == []
    assert rails.wells_of(found, "KAPWR", ["X"]) == 20
    assert rails.wells_of(found, "VPWR", ["X"]) == 0


def test_isobufsrckapwr_16_draws_from_both():
    found = subckt(KAPWR16)
    assert rails.devices_on(found, "VPWR") and rails.devices_on(found, "KAPWR")
    assert rails.wells_of(found, "VPWR", ["X"]) > 0 and rails.wells_of(found, "KAPWR", ["X"]) > 0


# SHARES
@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    rows = [row(BUF16, "A=0", 6.6e-12, 0.0), row(BUF16, "A=1", 1.6e-12, 0.0),
            row(BUF16, "A=1", 9e-12, 0.0, passed=False)][::order]
    assert rails.shares(rows, BUF16, "KAPWR") == (1.6e-12, 6.6e-12)


def test_no_measured_state():
    assert rails.shares([row(BUF16, "A=0", 0.0, 0.0, passed=False)], BUF16, "KAPWR") is None


# SECTION
def test_section_names_an_idle_vpwr(config):
    corner, cells = corner_of(config, [BUF16, KAPWR16, ISOBUF])
    rows = [row(BUF16, "A=0", 6.566e-12, 0.0), row(BUF16, "A=1", 1.642e-12, 0.0),
            row(KAPWR16, "A=0 SLEEP=0", 6.566e-12, 1.642e-12)]
    lines = rails.section(cells, corner, rows, NETLISTS)
    assert ("| lpflow_clkbufkapwr_16 | KAPWR | backup_power | 20 × pfet_01v8_hvt 1/0.15 | 20 "
            "| 1.642 | 6.566 |") in lines
    assert "| lpflow_clkbufkapwr_16 | VPWR | primary_power | none | 0 | 0 | 0 |" in lines
    assert not any("isobufsrc_4" in line for line in lines)
    assert lines[-1] == ("VPWR reaches no device of lpflow_clkbufkapwr_16: it carries wiring "
                         "capacitance only, and its share is 0 in every state.")


def test_share_on_a_pin_without_device_is_named(config):
    corner, cells = corner_of(config, [BUF16])
    lines = rails.section(cells, corner, [row(BUF16, "A=0", 6.566e-12, 1e-15)], NETLISTS)
    assert lines[-1] == ("lpflow_clkbufkapwr_16: VPWR reaches no device, yet a state books a "
                         "share to it.")


def test_no_kapwr_cell(config):
    corner, cells = corner_of(config, [ISOBUF])
    assert rails.section(cells, corner, [], NETLISTS) is None


def test_missing_netlist_fails(config, tmp_path):
    corner, cells = corner_of(config, [BUF16])
    with pytest.raises(FileNotFoundError, match="make netlists"):
        rails.section(cells, corner, [row(BUF16, "A=0", 1e-12, 0.0)], tmp_path)


def test_cell_without_a_measured_state_fails(config, tmp_path):
    shutil.copy(NETLISTS / f"{BUF16}.spice", tmp_path)
    corner, cells = corner_of(config, [BUF16])
    with pytest.raises(ValueError, match="no measured state"):
        rails.section(cells, corner, [row(BUF16, "A=0", 1e-12, 0.0, passed=False)], tmp_path)


def test_cell_left_out_at_the_corner_is_not_read(config):
    # the real configuration: clkinvkapwr_16 is left out at ss_n40C_1v76, so no state of it
    # is needed there
    corner = config.corner("ss_n40C_1v76")
    assert corner.leaves_out("sky130_fd_sc_hd__lpflow_clkinvkapwr_16")
    assert "sky130_fd_sc_hd__lpflow_clkinvkapwr_16" not in [
        cell.name for cell in config.proved_at(corner)]
