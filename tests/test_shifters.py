from pathlib import Path

import pytest

from utdrip.compare import shifters
from utdrip.config import load

HL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
LH = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"

DECK = """.subckt {name} A VGND VPB {supply} VPWR X
X0 a_1 A {supply} {supply} sky130_fd_pr__pfet_01v8_hvt ad=0.275 pd=2.55 as=0.275 ps=2.55 w=1 l=0.15
X1 a_1 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A {supply} {cap}
.ends
"""


def deck(folder, name, supply, cap="8.913e-17", width="0.42"):
    path = Path(folder) / f"{name}.spice"
    path.write_text(DECK.format(name=name, supply=supply, cap=cap).replace("w=0.42", f"w={width}"))
    return path


def test_pairs_of_the_project():
    assert (HL, LH) in shifters.pairs(load())


def test_same_netlist_with_the_supply_renamed(tmp_path):
    count, notes = shifters.netlist_difference(deck(tmp_path, "hl", "VPWRIN"),
                                               deck(tmp_path, "lh", "LOWLVPWR"))
    assert (count, notes) == (2, [])


def test_netlists_that_differ(tmp_path):
    _, notes = shifters.netlist_difference(deck(tmp_path, "hl", "VPWRIN", width="0.65"),
                                           deck(tmp_path, "lh", "LOWLVPWR"))
    assert notes == ["2 device lines differ"]
    _, notes = shifters.netlist_difference(deck(tmp_path, "hl", "VPWRIN", cap="9.913e-17"),
                                           deck(tmp_path, "lh", "LOWLVPWR"))
    assert notes == ["wiring capacitance differs by up to 10 aF (no effect at DC)"]


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\n.ends\n")
    with pytest.raises(ValueError, match="no device"):
        shifters.devices_of(empty)


@pytest.mark.parametrize("first, second, equal", [
    (2.7077864e-12, 2.7077864e-12, "yes"),
    (2.7077864e-12, 2.7080e-12, "yes"),       # 7.9e-5 apart
    (2.7077864e-12, 2.7081e-12, "no"),        # 1.2e-4 apart
])
def test_figures_equal_within_reltol_in_both_orders(tmp_path, first, second, equal):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    deck(build / "extracted", HL, "VPWRIN")
    deck(build / "extracted", LH, "LOWLVPWR")
    config = load()
    for one, other in ((first, second), (second, first)):
        rows = [{"cell": HL, "state": "A=1", "total_W": one, "power_VPWRIN_W": one,
                 "power_VPWR_W": 0.0},
                {"cell": LH, "state": "A=1", "total_W": other, "power_LOWLVPWR_W": other,
                 "power_VPWR_W": 0.0}]
        lines = shifters.section(config, config.corner("tt_025C_1v80"), rows, build, 1e-4)
        assert lines[-1].endswith(f"| {equal} |")


def test_kit_open_rail_found(tmp_path):
    build = tmp_path / "build"
    for kind, folder in (("plain", build / "plain" / "netlists"), ("layout", build / "netlists")):
        folder.mkdir(parents=True)
        for cell in load().cells:
            text = DECK.format(name=cell.name, supply="VPWR", cap="1e-17")
            if kind == "plain" and cell.name.endswith("lsbuf_lh_isowell_4"):
                text = text.replace("X1 a_1 A VGND", "X1 a_1 A a_424_82#")
            (folder / f"{cell.name}.spice").write_text(text)
    assert shifters.unmatched_nets(load(), build) == {
        "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4": ["a_424_82"]}
    (build / "netlists" / f"{HL}.spice").unlink()
    with pytest.raises(ValueError, match="missing"):
        shifters.unmatched_nets(load(), build)
