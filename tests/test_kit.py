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


# GZIPPED LIBERTY
def test_gzipped_liberty_reads_as_the_plain_file(tmp_path):
    import gzip
    path = tmp_path / "kit_unit_1nW.lib.gz"
    path.write_bytes(gzip.compress((CASES / "kit_unit_1nW.lib").read_bytes()))
    cell = read_kit(path, ["cell_a"])["cell_a"]
    assert cell.groups[0].power_W == pytest.approx(2.0e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_gzipped_liberty_fails_with_its_name(tmp_path, damage):
    import gzip
    data = gzip.compress((CASES / "kit_unit_1nW.lib").read_bytes())
    data = data[:len(data) // 2] if damage == "truncated" else data[:10] + b"\x00" * 40 + data[50:]
    path = tmp_path / f"{damage}.lib.gz"
    path.write_bytes(data)
    with pytest.raises(KitError, match=f"{damage}.lib.gz"):
        read_kit(path, ["cell_a"])


def test_cell_without_a_group_is_read_with_none(tmp_path):
    path = tmp_path / "kit_empty.lib"
    path.write_text('library ("kit_empty") {\n  leakage_power_unit : "1nW";\n'
                    '  cell ("cell_a") {\n    cell_leakage_power : 0;\n  }\n}\n')
    cell = read_kit(path, ["cell_a"])["cell_a"]
    assert cell.groups == [] and cell.cell_leakage_W == 0.0


@pytest.mark.kit
def test_shipped_hdll_ss_has_no_state():
    config = load(Path(__file__).parents[1] / "utdrip-hdll.toml")
    shipped = read_kit(config.kit_liberty("ss_n40C_1v44"), [cell.name for cell in config.cells])
    for cell in config.cells:
        assert shipped[cell.name].groups == [] and shipped[cell.name].cell_leakage_W == 0.0
    tt = read_kit(config.kit_liberty("tt_025C_1v80"), [cell.name for cell in config.cells])
    assert all(group.related_pg_pin is None for cell in config.cells
               for group in tt[cell.name].groups)


def test_group_without_when_holds_in_every_state(tmp_path):
    path = tmp_path / "decap.lib"
    path.write_text('library ("made_up") {\n  leakage_power_unit : "1nW" ;\n'
                    '  cell ("made_up_decap") {\n    cell_leakage_power : 0.5 ;\n'
                    '    leakage_power () {\n      related_pg_pin : "KAPWR" ;\n'
                    '      value : 0.5 ;\n    }\n  }\n}\n')
    group, = read_kit(path, ["made_up_decap"])["made_up_decap"].groups
    assert (group.when, group.related_pg_pin) == ("1", "KAPWR")
    assert group.power_W == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    twice = tmp_path / "twice.lib"     # the reader keeps what it parsed of each path
    twice.write_text(path.read_text().replace('      value : 0.5 ;\n    }',
                                              '      value : 0.5 ;\n      when : "A" ;\n'
                                              '      when : "!A" ;\n    }'))
    with pytest.raises(KitError, match="at most one when"):
        read_kit(twice, ["made_up_decap"])


# CELL GROUPS CUT BEFORE PARSING
def whole(path, names):
    """The cells as the parser reads the whole file, for a second reading."""
    unit, cells = kit.library.__wrapped__(Path(path).resolve())
    scale = kit.unit_watts(unit)
    found = {}
    for name in names:
        groups, totals = cells[name]
        found[name] = ([(kit.text(group.get_attributes("when")[0])
                         if group.get_attributes("when") else kit.TRUE,
                         float(group.get_attributes("value")[0]) * scale,
                         kit.text(group.get_attributes("related_pg_pin")[0])
                         if group.get_attributes("related_pg_pin") else None)
                        for group in groups], float(totals[0]) * scale)
    return found


def cut_reading(shipped, names):
    return {name: ([(group.when, group.power_W, group.related_pg_pin)
                    for group in shipped[name].groups], shipped[name].cell_leakage_W)
            for name in names}


@pytest.mark.parametrize("names", [["cell_second"], ["cell_third", "cell_first"],
                                   ["cell_first", "cell_second", "cell_third"]])
def test_cut_file_reads_as_the_whole(names):
    path = CASES / "kit_cut.lib"
    assert cut_reading(read_kit(path, names), names) == whole(path, names)


def test_cut_keeps_only_the_wanted_cells():
    text = (CASES / "kit_cut.lib").read_text()
    cut = kit.cut_to(text, {"cell_second"})
    assert 'cell ("cell_second")' in cut and "cell_first" not in cut and "cell_third" not in cut
    assert cut.startswith(text[:text.index('cell ("cell_first")')])


def test_cut_of_an_unclosed_cell_fails():
    text = (CASES / "kit_cut.lib").read_text()
    with pytest.raises(KitError, match="not closed"):
        kit.cut_to(text[:text.index("cell_leakage_power : 3.0;")], {"cell_second"})


@pytest.mark.kit
def test_shipped_file_cut_reads_as_the_whole():
    config = load()
    names = [cell.name for cell in config.cells]
    path = config.kit_liberty("ss_n40C_1v28")
    found = cut_reading(read_kit(path, names), names)
    reference = whole(path, names)
    assert found == reference and len(found) == 34
