import pandas as pd
import pytest

from test_proof import char_library
from test_writer import CASES, CLKINV, ISOBUF
from utdrip import config as configuration
from utdrip import mapping
from utdrip.liberty import writer
from utdrip.records import STATE_COLUMNS

ISO1P = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
WRAPPER = configuration.ROOT / "yosys" / "iso_wrap.v"
HDLL_WRAPPER = configuration.ROOT / "yosys" / "iso_wrap_hdll.v"


def made_up_states(corner, cell, whens, watts):
    rows = [dict.fromkeys(STATE_COLUMNS, None) | {
        "corner": corner.name, "cell": cell, "state": when, "when": when, "status": "pass",
        "vdd": corner.vdd, "total_W": value, "power_VPWR_W": value}
        for when, value in zip(whens, watts)]
    return pd.DataFrame(rows, columns=STATE_COLUMNS)


LOAD = {"rise": 0.002, "fall": 0.002}
ISOLATION = ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]


def made_up_cells(config, cells):
    """Written cells of isobufsrc_4, inputiso1p_1, clkinvkapwr_2 and the buffer of
    lsbuf_lh_isowell_tap_1 with made-up leakage, those named."""
    corner = config.corner("ss_n40C_1v60")
    written = {}
    if ISOBUF in cells:
        written[ISOBUF] = writer.write_cell(
            config, corner, ISOBUF, made_up_states(corner, ISOBUF, ISOLATION, [1e-12, 2e-12, 3e-12, 4e-12]),
            {"A": LOAD, "SLEEP": LOAD})
    if ISO1P in cells:
        written[ISO1P] = writer.write_cell(
            config, corner, ISO1P, made_up_states(corner, ISO1P, ISOLATION, [5e-13, 6e-13, 7e-13, 8e-13]),
            {"A": LOAD, "SLEEP": LOAD})
    if CLKINV in cells:
        inverter = made_up_states(corner, CLKINV, ["!A", "A"], [1e-13, 2e-12])
        inverter["power_KAPWR_W"], inverter["power_VPWR_W"] = inverter["power_VPWR_W"], 0.0
        written[CLKINV] = writer.write_cell(config, corner, CLKINV, inverter, {"A": LOAD})
    if SHIFTER in cells:
        buffer = made_up_states(corner, SHIFTER, ["!A", "A"], [1e-12, 1.5e-12])
        buffer["power_LOWLVPWR_W"] = 0.0
        written[SHIFTER] = writer.write_cell(config, corner, SHIFTER, buffer, {"A": LOAD})
    return [written[cell] for cell in cells]


def library_of(config, folder, name, cells):
    corner = config.corner("ss_n40C_1v60")
    path = folder / f"{name}.lib"
    path.write_text(writer.library(writer.write_header(config, corner, name),
                                   made_up_cells(config, cells)))
    return path


def four_cells(config, folder):
    return library_of(config, folder, "four", [ISOBUF, ISO1P, CLKINV, SHIFTER])


def test_wrapper_maps_onto_a_written_library(config, tmp_path):
    library = four_cells(config, tmp_path)
    assert mapping.abc_route([library])
    used = mapping.map_libraries([library], tmp_path / "map", WRAPPER)
    assert sorted(used) == sorted([ISOBUF, ISO1P, CLKINV])


def test_two_libraries_of_a_corner_mapped_together(config, tmp_path):
    # the inverter in one library and the buffer in the other: ABC reads both
    named = library_of(config, tmp_path, "named", [ISOBUF, ISO1P, CLKINV])
    section = library_of(config, tmp_path, "section", [SHIFTER])
    assert not mapping.abc_route([named]) and not mapping.abc_route([section])
    assert mapping.abc_route([named, section]) and mapping.abc_route([section, named])
    script = mapping.yosys_script([named, section], tmp_path / "mapped.v", WRAPPER, tmp_path)
    assert f"abc -liberty {named} -liberty {section}" in script
    used = mapping.map_libraries([named, section], tmp_path / "map", WRAPPER)
    assert sorted(set(used)) == sorted([ISOBUF, ISO1P, CLKINV])
    assert "read_liberty" in (tmp_path / "map" / "read.tcl").read_text().split("\n")[1]


@pytest.mark.parametrize("cells, kinds", [
    ([ISOBUF, ISO1P, CLKINV], {"inverter"}),
    ([ISOBUF, ISO1P, SHIFTER], {"buffer"}),
    ([ISOBUF, ISO1P], set()),
])
def test_abc_only_with_an_inverter_and_a_buffer(config, tmp_path, cells, kinds):
    library = library_of(config, tmp_path, "set", cells)
    assert mapping.single_input([library]) == kinds
    assert not mapping.abc_route([library])


def test_set_without_a_buffer_takes_the_gate_route(config, tmp_path):
    # the named cells without the level shifter: ABC's Liberty reader crashed on such a set
    library = library_of(config, tmp_path, "three", [ISOBUF, ISO1P, CLKINV])
    assert mapping.gate_map([library]) == {"ANDNOT": (ISOBUF, "A", "SLEEP", "X"),
                                           "OR": (ISO1P, "A", "SLEEP", "X"),
                                           "NOT": (CLKINV, "A", None, "Y")}
    script = mapping.yosys_script([library], tmp_path / "mapped.v", WRAPPER, tmp_path)
    assert "abc -g OR,ANDNOT" in script and "-liberty" not in script
    used = mapping.map_libraries([library], tmp_path / "map", WRAPPER)
    assert sorted(used) == sorted([ISOBUF, ISO1P, CLKINV])
    assert (tmp_path / "map" / "sta.out").read_text().strip() == ""


def two_cells(config, folder):
    """isobufsrc_4 and inputiso1p_1 alone, as the hdll twins are: no inverter or buffer."""
    return library_of(config, folder, "two", [ISOBUF, ISO1P])


def test_two_cells_are_mapped_as_the_gates_they_are(config, tmp_path):
    library = two_cells(config, tmp_path)
    assert mapping.gate_map([library]) == {"ANDNOT": (ISOBUF, "A", "SLEEP", "X"),
                                           "OR": (ISO1P, "A", "SLEEP", "X")}
    used = mapping.map_libraries([library], tmp_path / "map", HDLL_WRAPPER)
    assert sorted(used) == sorted([ISOBUF, ISO1P])


def test_gate_list_short_of_the_wrapper_fails(config, tmp_path):
    # OR alone can't make the wrapper's AND-NOT, and ABC's own NOT gate has no cell
    library = library_of(config, tmp_path, "or", [ISO1P])
    assert mapping.gate_map([library]) == {"OR": (ISO1P, "A", "SLEEP", "X")}
    with pytest.raises(mapping.MappingError):
        mapping.map_libraries([library], tmp_path / "map", HDLL_WRAPPER)


def test_gates_without_an_inverter_leave_the_wrappers_not(config, tmp_path):
    # AND-NOT and OR make the hdll wrapper, but the hd one inverts an input of its own
    library = two_cells(config, tmp_path)
    with pytest.raises(mapping.MissingGate, match=r"makes `assign enable_n = ~enable`"):
        mapping.map_libraries([library], tmp_path / "map", WRAPPER)


def test_unmapped_assignments(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module m(a, b, y, z, w);\n  assign y = a;\n  assign z = ~a;\n"
                       "  assign w = a & b;\nendmodule\n")
    assert mapping.unmapped(netlist) == ["`assign z = ~a`", "`assign w = a & b`"]


def test_inverter_and_and_not_make_the_wrapper(tmp_path):
    # clkinvkapwr_2 and isobufsrc_4 of the case states: ABC builds OR from AND-NOT and NOT
    library, _ = char_library(configuration.load(CASES / "writer.toml"), tmp_path)
    assert sorted(mapping.gate_map([library])) == ["ANDNOT", "NOT"]
    used = mapping.map_libraries([library], tmp_path / "map", WRAPPER)
    assert set(used) == {CLKINV, ISOBUF}


def test_no_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no library"):
        mapping.map_libraries([], tmp_path / "map", WRAPPER)


@pytest.mark.parametrize("log, complaints", [
    (f"{mapping.ABC_NOTE}\nEnd of script.\n", []),
    ("Warning: Replacing memory \\m with list of registers.\n", ["Warning: Replacing memory \\m with list of registers."]),
    ("ERROR: Module `foo' referenced in module `iso_wrap' is not part of the design.\n",
     ["ERROR: Module `foo' referenced in module `iso_wrap' is not part of the design."]),
])
def test_yosys_log(log, complaints):
    assert mapping.check_yosys(log) == complaints


def test_sta_output_must_be_silent():
    assert mapping.check_sta("\n") == []
    assert mapping.check_sta("Warning: mapped.v line 3, module foo not found.\n") == [
        "Warning: mapped.v line 3, module foo not found."]


def test_mapped_netlist_with_a_foreign_cell(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module iso_wrap(a, y);\n  input a;\n  output y;\n"
                       "  sky130_fd_sc_hd__inv_1 _0_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n")
    assert mapping.mapped_cells(netlist) == ["sky130_fd_sc_hd__inv_1"]
    empty = tmp_path / "empty.v"
    empty.write_text("module iso_wrap(a, y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(mapping.MappingError, match="no cell"):
        mapping.mapped_cells(empty)


def test_level_shifters_alone_hold_no_two_input_gate(config, tmp_path):
    # a corner whose written library holds only buffers is mapped on its characterisation library
    assert mapping.two_input(mapping.gate_map([library_of(config, tmp_path, "shifter", [SHIFTER])])) == []
    assert mapping.two_input(mapping.gate_map([library_of(config, tmp_path, "both", [SHIFTER, ISOBUF])])) == \
        ["ANDNOT"]


def test_latch_is_no_gate(tmp_path):
    # a latch's function names its state, which no gate table can evaluate
    path = tmp_path / "latch.lib"
    path.write_text("""library (latch) {
  cell ("latch_1") {
    latch ("IQ", "IQN") {
      enable : "SLEEP_B" ;
      data_in : "D" ;
    }
    pin ("D") {
      direction : input ;
    }
    pin ("SLEEP_B") {
      direction : input ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
    }
  }
}
""")
    assert mapping.cell_functions([path]) == {}
    assert mapping.two_input(mapping.gate_map([path])) == []
