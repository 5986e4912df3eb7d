from types import SimpleNamespace

import pytest

from conftest import NETLISTS
from utdrip.compare import nologic
from utdrip.liberty.kit import KitCell, LeakageGroup

DECAP = "sky130_fd_sc_hd__lpflow_decapkapwr_{}"
BLEEDER = "sky130_fd_sc_hd__lpflow_bleeder_1"


def kit_cell(name, groups, total):
    return KitCell(name, [LeakageGroup(when, value, "VPWR") for when, value in groups], total)


# WHAT THE KIT'S FIGURE STANDS FOR
@pytest.mark.parametrize("order", [1, -1])
def test_mean_of_the_states(order):
    # the kit's tt bleeder: 101865.71 and 0.0000158 nW, cell_leakage_power 50932.86 nW
    groups = [("SHORT", 101865.71e-9), ("!SHORT", 0.0000158e-9)][::order]
    assert nologic.stands_for(kit_cell(BLEEDER, groups, 50932.86e-9)) == "the mean of the states"


@pytest.mark.parametrize("order", [1, -1])
def test_one_state_just_within_and_past_the_band(order):
    groups = [("SHORT", 100e-6), ("!SHORT", 1e-15)][::order]
    assert nologic.stands_for(kit_cell(BLEEDER, groups, 100.99e-6)) == "SHORT"
    assert nologic.stands_for(kit_cell(BLEEDER, groups, 101.01e-6)) == ""


def test_no_group_stands_for_nothing():
    assert nologic.stands_for(kit_cell(DECAP.format(3), [], 3.24e-12)) == ""


# THE SECTION
def row(cell, state, total, shipped, error, closed="", stack=""):
    return {"cell": cell, "state": state, "total_W": total, "shipped_W": shipped,
            "error_pct": error, "no_dc_path": closed, "conducting_stack": stack}


def config_of(names):
    cells = [SimpleNamespace(name=name, functions={}) for name in names]
    return SimpleNamespace(cells_at=lambda corner: cells)


def test_decap_per_thousand_sites_by_hand():
    # 3.24 pW over 3 sites is 1.08 pW a site, 1.08 nW for 1000 sites; over 12, 0.27 nW
    names = [DECAP.format(3), DECAP.format(12)]
    rows = [row(name, "always", 0.0, 3.24e-12, -100.0, "VPWR KAPWR") for name in names]
    kit = {name: kit_cell(name, [], 3.24e-12) for name in names}
    lines = nologic.section(config_of(names), None, rows, kit, NETLISTS)
    found = [line for line in lines if line.startswith("| lpflow_decapkapwr")]
    assert found[0].endswith("| 0 | VPWR KAPWR | 3.240 | -100.0 | 1.08 |")
    assert found[1].endswith("| 3.240 | -100.0 | 0.27 |")
    # W × L: 0.87 × 0.59 + 0.55 × 0.59
    assert "| 0.838 |" in found[0]


def test_bleeder_states_and_what_the_kit_stands_for():
    rows = [row(BLEEDER, "SHORT=0", 2.7e-15, 1.58e-17, 17000.0),
            row(BLEEDER, "SHORT=1", 9.463e-5, 1.0187e-4, -7.1, stack="N:VGND>VPWR")]
    kit = {BLEEDER: kit_cell(BLEEDER, [("SHORT", 101865.71e-9), ("!SHORT", 0.0000158e-9)],
                             50932.86e-9)}
    lines = nologic.section(config_of([BLEEDER]), None, rows, kit, NETLISTS)
    assert "| lpflow_bleeder_1 | SHORT=0 | 0.002700 | 0.00001580 | +17000.0 | leakage |  |" in lines
    assert any(line.startswith("| lpflow_bleeder_1 | SHORT=1 |")
               and line.endswith("| designed current | N:VGND>VPWR |") for line in lines)
    assert lines[-1] == ("- lpflow_bleeder_1: the kit's cell_leakage_power, 50930000 pW, is the "
                         "mean of the states.")


def test_no_cell_without_output_and_no_kit():
    assert nologic.section(config_of([]), None, [], {}, NETLISTS) is None
    assert nologic.section(config_of([BLEEDER]), None, [], None, NETLISTS) is None


def test_missing_netlist_fails(tmp_path):
    name = DECAP.format(3)
    rows = [row(name, "always", 0.0, 3.24e-12, -100.0)]
    with pytest.raises(FileNotFoundError, match="make netlists"):
        nologic.section(config_of([name]), None, rows, {name: kit_cell(name, [], 3.24e-12)},
                        tmp_path)
