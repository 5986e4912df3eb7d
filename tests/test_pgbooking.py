import pytest

from utdrip.config import Cell
from utdrip.liberty.kit import KitCell, LeakageGroup
from utdrip.compare.pgbooking import pg_findings, write_section

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"

CLKINV_CELL = Cell(name=CLKINV, functions={"Y": "!A"}, signal_power="KAPWR", always_on=True,
                   pg_types={"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground",
                             "VPB": "nwell", "VNB": "pwell"})
ISOBUF_CELL = Cell(name=ISOBUF, functions={"X": "A&!SLEEP"}, signal_power="VPWR",
                   pg_types={"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"})


def row(state, total, vpwr, kapwr=None, cell=CLKINV):
    return {"cell": cell, "state": state, "total_W": total,
            "power_VPWR_W": vpwr, "power_KAPWR_W": kapwr, "power_LOWLVPWR_W": None}


def kit(*groups, name=CLKINV):
    return KitCell(name=name, groups=list(groups), cell_leakage_W=3.9e-12)


# SHARES OFF THEIR PIN
def test_unbooked_kapwr_share_found():
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    findings = pg_findings(CLKINV_CELL, [row("A=1", 1.231e-12, 0.0, 1.231e-12)], shipped)
    assert findings == [{"cell": CLKINV, "state": "A=1", "pin": "KAPWR", "share_W": 1.231e-12,
                         "share_pct": pytest.approx(100.0, rel=1e-6, abs=0), "shipped_pins": ["none"]}]


def test_kapwr_share_booked_to_kapwr_passes():
    shipped = kit(LeakageGroup("A", 7.18e-12, "KAPWR"), LeakageGroup("!A", 0.64e-12, "KAPWR"))
    assert pg_findings(CLKINV_CELL, [row("A=1", 1.231e-12, 0.0, 1.231e-12)], shipped) == []


def test_kapwr_share_booked_to_vpwr_found():
    shipped = kit(LeakageGroup("A", 7.18e-12, "VPWR"), LeakageGroup("!A", 0.64e-12, "VPWR"))
    findings = pg_findings(CLKINV_CELL, [row("A=0", 1.2e-12, 0.9e-12, 0.3e-12)], shipped)
    assert [(item["pin"], item["shipped_pins"]) for item in findings] == [("KAPWR", ["VPWR"])]
    assert findings[0]["share_pct"] == pytest.approx(25.0, rel=1e-6, abs=0)


def test_zero_kapwr_share_not_found():
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    assert pg_findings(CLKINV_CELL, [row("A=1", 1.2e-12, 1.2e-12, 0.0)], shipped) == []


def test_failed_state_skipped():
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    assert pg_findings(CLKINV_CELL, [row("A=1", None, None, 1.231e-12)], shipped) == []


def test_other_cell_rows_skipped():
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    rows = [row("A=1", 1.231e-12, 0.0, 1.231e-12, cell=ISOBUF)]
    assert pg_findings(CLKINV_CELL, rows, shipped) == []


def test_uncovered_state_found_without_pins():
    shipped = kit(LeakageGroup("!A", 0.64e-12, "KAPWR"))
    findings = pg_findings(CLKINV_CELL, [row("A=1", 1.231e-12, 0.0, 1.231e-12)], shipped)
    assert [(item["pin"], item["shipped_pins"]) for item in findings] == [("KAPWR", [])]


# SHIPPED PINS THAT DRAW NOTHING
def test_shipped_pin_without_share_found():
    shipped = kit(LeakageGroup("A&!SLEEP", 2e-12, "KAPWR"), name=ISOBUF)
    findings = pg_findings(ISOBUF_CELL, [row("A=1 SLEEP=0", 2.5e-12, 2.5e-12, cell=ISOBUF)], shipped)
    assert findings == [{"cell": ISOBUF, "state": "A=1 SLEEP=0", "pin": "KAPWR", "share_W": None,
                         "share_pct": None, "shipped_pins": ["KAPWR"]}]


def test_vpwr_booked_with_zero_vpwr_share():
    shipped = kit(LeakageGroup("A", 7.18e-12, "VPWR"), LeakageGroup("!A", 0.64e-12, "VPWR"))
    findings = pg_findings(CLKINV_CELL, [row("A=1", 1.231e-12, 0.0, 1.231e-12)], shipped)
    assert [(item["pin"], item["share_W"], item["share_pct"]) for item in findings] == [
        ("KAPWR", 1.231e-12, pytest.approx(100.0, rel=1e-6, abs=0)), ("VPWR", 0.0, 0.0)]


@pytest.mark.parametrize("kapwr, total, percent", [
    (1.231e-12, 1.231e-12, 100.0), (0.3e-12, 1.2e-12, 25.0), (0.05e-12, 0.4e-12, 12.5)])
def test_share_percentage(kapwr, total, percent):
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    findings = pg_findings(CLKINV_CELL, [row("A=0", total, total - kapwr, kapwr)], shipped)
    assert findings[0]["share_pct"] == pytest.approx(percent, rel=1e-6, abs=0)


# REPORT SECTION
def test_section_table():
    shipped = kit(LeakageGroup("A", 7.18e-12), LeakageGroup("!A", 0.64e-12))
    rows = [row("A=0", 1.2e-12, 0.9e-12, 0.3e-12), row("A=1", 1.231e-12, 0.0, 1.231e-12)]
    lines = write_section(pg_findings(CLKINV_CELL, rows, shipped))
    assert lines[0] == "## Supply booking"
    assert lines[-2:] == ["| lpflow_clkinvkapwr_2 | A=0 | KAPWR | 0.3000 | 25.0 | none |",
                          "| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 100.0 | none |"]


def test_section_blank_share_and_no_group():
    findings = [{"cell": ISOBUF, "state": "A=1 SLEEP=0", "pin": "KAPWR", "share_W": None,
                 "share_pct": None, "shipped_pins": ["KAPWR"]},
                {"cell": CLKINV, "state": "A=1", "pin": "KAPWR", "share_W": 1.231e-12,
                 "share_pct": 100.0, "shipped_pins": []}]
    assert write_section(findings)[-2:] == [
        "| lpflow_isobufsrc_4 | A=1 SLEEP=0 | KAPWR |  |  | KAPWR |",
        "| lpflow_clkinvkapwr_2 | A=1 | KAPWR | 1.231 | 100.0 | no matching group |"]


def test_section_none_found():
    lines = write_section([])
    assert lines[0] == "## Supply booking"
    assert lines[-1] == "None found."
    assert not any(line.startswith("|") for line in lines)
