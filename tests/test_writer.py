import re
import shutil
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from utdrip import config as configuration
from utdrip.lef import LefError, cell_area
from utdrip.liberty import writer
from utdrip.records import STATE_COLUMNS, read_states

CASES = Path(__file__).parent / "cases" / "writer"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
SS = "ss_n40C_1v60"
GROUP = re.compile(
    r'leakage_power \(\) \{\s*when : "([^"]*)" ;\s*related_pg_pin : "(\w+)" ;\s*value : ([^ ;]+) ;')


@pytest.fixture(scope="module")
def config():
    return configuration.load(CASES / "writer.toml")


def cell_states(corner, cell):
    table = read_states(corner, CASES)
    return table[table["cell"] == cell]


def attribute(text, name):
    return re.search(rf"^\s*{name} : (.+) ;$", text, re.MULTILINE).group(1)


def groups(text):
    return [(when, pin, value) for when, pin, value in GROUP.findall(text)]


# LEAST AND GREATEST
@pytest.mark.parametrize("cell, least, greatest", [
    (CLKINV, "!A", "A"),
    (ISOBUF, "A&!SLEEP", "!A&SLEEP"),
])
def test_least_and_greatest_in_both_orders(config, cell, least, greatest):
    states = cell_states(SS, cell)
    for table in (states, states.iloc[::-1]):
        text = writer.write_cell(config, SS, cell, table)
        assert attribute(text, "leakage_state_least") == f'"{least}"'
        assert attribute(text, "leakage_state_greatest") == f'"{greatest}"'


def test_tie_goes_to_first_state_in_order(config):
    states = cell_states(SS, CLKINV).copy()
    states["total_W"] = states["power_KAPWR_W"] = 3e-12
    forward = writer.write_cell(config, SS, CLKINV, states)
    backward = writer.write_cell(config, SS, CLKINV, states.iloc[::-1])
    assert attribute(forward, "leakage_state_least") == '"!A"'
    assert attribute(forward, "leakage_state_greatest") == '"!A"'
    assert attribute(backward, "leakage_state_least") == '"A"'
    assert attribute(backward, "leakage_state_greatest") == '"A"'


# REFUSALS
def test_cell_with_failed_state_is_refused(config, tmp_path, capsys):
    with pytest.raises(writer.FailedCell, match="A=1 SLEEP=1"):
        writer.write_cell(config, "tt_025C_1v80", ISOBUF, cell_states("tt_025C_1v80", ISOBUF))

    written = writer.write_char(config, "tt_025C_1v80", tmp_path, root=CASES)
    assert [path.name for path in written] == [f"{CLKINV}.lib"]
    assert "A=1 SLEEP=1: fail" in capsys.readouterr().out


@pytest.mark.parametrize("library", ["named", "section"])
def test_merge_refuses_library_not_released(config, tmp_path, library):
    writer.write_char(config, "tt_025C_1v80", tmp_path, root=CASES)
    with pytest.raises(writer.WriterError, match=f"library {library} is not released"):
        writer.merge(config, "tt_025C_1v80", library, tmp_path, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_merge_leaves_out_cell(config, tmp_path):
    char_dir = tmp_path / "char"
    writer.write_char(config, "ff_100C_1v95", char_dir, root=CASES)
    assert (char_dir / f"{ISOBUF}.lib").is_file()

    text = writer.merge(config, "ff_100C_1v95", "named", char_dir, tmp_path / "ff.lib").read_text()
    assert f'cell ("{CLKINV}")' in text
    assert ISOBUF not in text
    assert text.count("library (") == 1
    assert 'library ("utdrip_lpflow_ff_100C_1v95")' in text


def test_released_library_with_every_cell_left_out_is_refused(tmp_path):
    config = configuration.load(CASES / "writer.toml")
    corner = config.corner("ff_100C_1v95")
    corner.release["section"].released = True
    writer.write_char(config, corner.name, tmp_path, root=CASES)
    with pytest.raises(writer.WriterError, match="holds no cell"):
        writer.merge(config, corner.name, "section", tmp_path, tmp_path / "out.lib")


def test_each_library_holds_its_own_cells(config, tmp_path):
    writer.write_char(config, SS, tmp_path / "char", root=CASES)
    named = writer.merge(config, SS, "named", tmp_path / "char", tmp_path / "named.lib").read_text()
    section = writer.merge(config, SS, "section", tmp_path / "char", tmp_path / "section.lib").read_text()
    assert f'cell ("{CLKINV}")' in named and ISOBUF not in named
    assert f'cell ("{ISOBUF}")' in section and CLKINV not in section
    assert 'library ("utdrip_lpflow_section_ss_n40C_1v60")' in section
    assert writer.written_path(config, "section", SS, tmp_path).name == \
        "utdrip_lpflow_section_ss_n40C_1v60.lib"


def hot_root(tmp_path):
    """The tt case states and capacitance renamed to tt_150C_1v80."""
    root = tmp_path / "root"
    shutil.copytree(CASES, root)
    for kind in ("states", "capacitance"):
        source = root / kind / "tt_025C_1v80.csv"
        target = root / kind / "tt_150C_1v80.csv"
        target.write_text(source.read_text().replace("tt_025C_1v80", "tt_150C_1v80"))
    return root


def test_hot_corner_writes_no_section_library(config, tmp_path):
    written = writer.write_char(config, "tt_150C_1v80", tmp_path / "char", root=hot_root(tmp_path))
    assert [path.name for path in written] == [f"{CLKINV}.lib"]
    assert config.corner("tt_150C_1v80").released_libraries == ["named"]
    with pytest.raises(writer.WriterError, match="section is not characterised at tt_150C_1v80"):
        writer.merge(config, "tt_150C_1v80", "section", tmp_path / "char", tmp_path / "out.lib")
    char = writer.combine_char(config, config.corner("tt_150C_1v80"), tmp_path / "char.lib",
                               tmp_path / "char")
    assert ISOBUF not in char.read_text()


# VALUES
def test_value_has_seven_significant_digits_in_nanowatts(config):
    text = writer.write_cell(config, SS, CLKINV, cell_states(SS, CLKINV))
    assert ("!A", "KAPWR", "0.0027") in groups(text)
    assert ("A", "KAPWR", "0.004123457") in groups(text)
    assert writer.liberty_number(1.234567891e-5) == "0.00001234568"


def test_cell_leakage_power_is_the_mean_of_the_groups(config):
    states = cell_states(SS, ISOBUF)
    text = writer.write_cell(config, SS, ISOBUF, states)
    assert attribute(text, "cell_leakage_power") == "0.0019375"
    assert float(attribute(text, "cell_leakage_power")) == pytest.approx(
        sum(float(value) for _, _, value in groups(text)) / 4, rel=1e-9, abs=0)


def test_groups_only_on_pins_with_a_share(config):
    isobuf = groups(writer.write_cell(config, SS, ISOBUF, cell_states(SS, ISOBUF)))
    assert {pin for _, pin, _ in isobuf} == {"VPWR"}
    assert len(isobuf) == 4

    clkinv = groups(writer.write_cell(config, SS, CLKINV, cell_states(SS, CLKINV)))
    assert {pin for _, pin, _ in clkinv} == {"KAPWR"}


def test_related_bias_pin_follows_netlist(config, tmp_path):
    writer.write_char(config, SS, tmp_path, root=CASES)
    text = (tmp_path / f"{CLKINV}.lib").read_text()
    vpwr = re.search(r'pg_pin \("VPWR"\) \{[^}]*\}', text).group(0)
    kapwr = re.search(r'pg_pin \("KAPWR"\) \{[^}]*\}', text).group(0)
    assert "related_bias_pin" not in vpwr
    assert 'related_bias_pin : "VPB"' in kapwr


def test_backup_supply_is_written_primary_power(config, tmp_path):
    assert config.cell(CLKINV).pg_types["KAPWR"] == "backup_power"
    writer.write_char(config, SS, tmp_path, root=CASES)
    text = (tmp_path / f"{CLKINV}.lib").read_text()
    types = dict(re.findall(r'pg_pin \("(\w+)"\) \{\s*pg_type : (\w+) ;', text))
    assert types == {"VPWR": "primary_power", "KAPWR": "primary_power",
                     "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert "    always_on : true ;" in text
    assert 'power_down_function : "!KAPWR+VGND" ;' in text


# LEF
def test_area_from_lef(config):
    assert cell_area(config.lef, CLKINV) == pytest.approx(1.84 * 2.72, rel=1e-6, abs=0)
    assert writer.liberty_number(cell_area(config.lef, CLKINV)) == "5.0048"
    with pytest.raises(LefError):
        cell_area(config.lef, "sky130_fd_sc_hd__lpflow_missing_1")


# OPENSTA
def test_opensta_reads_library_without_warning(config, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    writer.write_char(config, SS, tmp_path / "char", root=CASES)
    library = writer.merge(config, SS, "named", tmp_path / "char", tmp_path / "ss.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n")

    result = subprocess.run([sta, "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []


# PINS ON ANOTHER SUPPLY
KAPWR16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"


def kapwr16_states(corner):
    rows = []
    for a in (0, 1):
        for sleep in (0, 1):
            when = f"{'' if a else '!'}A&{'' if sleep else '!'}SLEEP"
            rows.append(dict.fromkeys(STATE_COLUMNS, None) | {
                "corner": corner.name, "cell": KAPWR16, "state": f"A={a} SLEEP={sleep}",
                "when": when, "status": "pass", "vdd": corner.vdd, "total_W": 3e-12,
                "power_VPWR_W": 1e-12, "power_KAPWR_W": 2e-12})
    return pd.DataFrame(rows, columns=STATE_COLUMNS)


def test_pins_on_kapwr_are_written_always_on():
    config = configuration.load()
    corner = config.corner(SS)
    loads = {"A": {"rise": 0.0025, "fall": 0.0025}, "SLEEP": {"rise": 0.008, "fall": 0.008}}
    text = writer.write_cell(config, corner, KAPWR16, kapwr16_states(corner), loads)
    pins = {name: body for name, body in re.findall(r'pin \("(\w+)"\) \{(.*?)\n    \}', text, re.S)}
    assert 'related_power_pin : "VPWR"' in pins["A"] and "always_on" not in pins["A"]
    for pin in ("SLEEP", "X"):
        assert 'related_power_pin : "KAPWR"' in pins[pin] and "always_on : true" in pins[pin]
    assert [pin for _, pin, _ in groups(text)] == ["VPWR", "KAPWR"] * 4


def test_pin_power_on_a_missing_supply_is_refused(tmp_path):
    text = configuration.ROOT.joinpath("utdrip.toml").read_text()
    bad = tmp_path / "utdrip.toml"
    bad.write_text(text.replace('pin_power = {SLEEP = "KAPWR", X = "KAPWR"}',
                                'pin_power = {SLEEP = "LOWLVPWR", X = "KAPWR"}'))
    with pytest.raises(configuration.ConfigError, match="LOWLVPWR"):
        configuration.load(bad)


# MODEL EXTRAPOLATION
def test_extrapolated_corner_says_so_at_library_level(config, tmp_path):
    import dataclasses
    from liberty.parser import parse_liberty

    hot = dataclasses.replace(config.corner(SS), name="ss_150C_1v60", temp=150.0)
    warm = dataclasses.replace(config.corner(SS), name="ss_125C_1v60", temp=125.0)
    assert hot.extrapolated and not warm.extrapolated
    assert "comment" not in writer.write_header(config, warm, "warm")
    text = writer.write_header(config, hot, "hot") + "}\n"
    comment = str(parse_liberty(text)["comment"])
    assert "Model extrapolation" in comment and "150 C" in comment and "125 C" in comment

    path = tmp_path / "hot.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run([shutil.which("sta"), "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []


def test_opensta_reads_the_two_libraries_of_a_corner(config, tmp_path):
    # both libraries of ss, then the proof netlist of their cells, with no message at all
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    writer.write_char(config, SS, tmp_path / "char", root=CASES)
    libraries = [writer.merge(config, SS, name, tmp_path / "char", tmp_path / f"{name}.lib")
                 for name in ("named", "section")]
    netlist = CASES.parent / "proof" / "lpflow_two.v"
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {library}\n" for library in libraries)
                      + f"read_verilog {netlist}\nlink_design lpflow_two\n"
                      + "puts [llength [get_cells *]]\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert (result.stdout + result.stderr).split() == ["2"]


# A CELL WITH NO INPUT
DECAP = "sky130_fd_sc_hd__lpflow_decapkapwr_3"


def decap_table(kapwr=0.0):
    record = dict.fromkeys(STATE_COLUMNS)
    record.update(corner=SS, cell=DECAP, state="always", when="1", status="pass", vdd=1.6,
                  total_W=kapwr, power_VPWR_W=0.0, power_KAPWR_W=kapwr, no_dc_path="VPWR KAPWR")
    return pd.DataFrame([record], columns=STATE_COLUMNS)


def test_cell_with_no_input_has_one_group_per_rail_and_no_when():
    from utdrip.liberty import check
    from liberty.parser import parse_liberty
    project = configuration.load()
    text = writer.write_cell(project, SS, DECAP, decap_table())
    assert "when" not in text and "leakage_state" not in text
    assert re.findall(r'related_pg_pin : "(\w+)" ;\s*value : ([^ ;]+) ;', text) == [
        ("VPWR", "0"), ("KAPWR", "0")]
    assert attribute(text, "cell_leakage_power") == "0"
    cell, = parse_liberty('library ("made_up") {\n' + text + "}\n").get_groups("cell")
    assert check.check_cell(cell) == []


def test_cell_with_no_input_sums_its_rails():
    text = writer.write_cell(configuration.load(), SS, DECAP, decap_table(2e-12))
    assert attribute(text, "cell_leakage_power") == "0.002"


def test_a_supply_takes_its_bias_from_p_channel_devices_only():
    from conftest import NETLISTS
    bleeder = "sky130_fd_sc_hd__lpflow_bleeder_1"
    # five n-channel devices in the p-well, from VPWR to VGND
    assert writer.bias_pins(NETLISTS / f"{bleeder}.spice", bleeder) == {"VGND": "VNB"}
    assert writer.bias_pins(NETLISTS / f"{DECAP}.spice", DECAP) == {"KAPWR": "VPB", "VGND": "VNB"}
