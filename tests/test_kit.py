from pathlib import Path

import pytest

from utdrip.config import load
from utdrip.liberty import kit
from utdrip.liberty.kit import KitError, read_kit

CASES = Path(__file__).parent / "cases"


def test_missing_file():
    path = CASES / "kit_not_there.lib"
    with pytest.raises(KitError, match="kit_not_there.lib not found"):
        read_kit(path, ["cell_a"])


def test_no_unit():
    with pytest.raises(KitError, match="leakage_power_unit"):
        read_kit(CASES / "kit_no_unit.lib", ["cell_a"])


def test_bad_unit():
    with pytest.raises(KitError, match="1pJ"):
        read_kit(CASES / "kit_bad_unit.lib", ["cell_a"])


@pytest.mark.parametrize("name, scale", [("kit_unit_1pW.lib", 1e-12), ("kit_unit_1nW.lib", 1e-9),
                                         ("kit_unit_10nW_bare.lib", 1e-8)])
def test_unit_conversion(name, scale):
    cell = read_kit(CASES / name, ["cell_a"])["cell_a"]
    assert [group.when for group in cell.groups] == ["A", "!A"]
    assert cell.groups[0].power_W == pytest.approx(2.0 * scale, rel=1e-12, abs=0)
    assert cell.groups[1].power_W == pytest.approx(4.0 * scale, rel=1e-12, abs=0)
    assert [group.related_pg_pin for group in cell.groups] == [None, "VPWR"]
    assert cell.cell_leakage_W == pytest.approx(3.0 * scale, rel=1e-12, abs=0)


def test_missing_cell():
    with pytest.raises(KitError, match="cell_b"):
        read_kit(CASES / "kit_unit_1pW.lib", ["cell_b"])


def test_parsed_once():
    path = (CASES / "kit_unit_1nW.lib").resolve()
    read_kit(path, ["cell_a"])
    hits = kit.library.cache_info().hits
    read_kit(path, ["cell_a"])
    assert kit.library.cache_info().hits == hits + 1


@pytest.mark.kit
def test_shipped_tt():
    config = load()
    shipped = read_kit(config.kit_liberty("tt_025C_1v80"), [cell.name for cell in config.cells])
    assert shipped.unit == "1nW"
    cell = shipped["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]
    powers = {group.when: group.power_W for group in cell.groups}
    assert powers == pytest.approx({"A": 7.1803e-12, "!A": 6.4e-13}, rel=1e-9, abs=0)
    assert cell.cell_leakage_W == pytest.approx(3.910154e-12, rel=1e-9, abs=0)
