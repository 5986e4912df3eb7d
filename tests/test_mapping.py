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


def four_cells(config, folder):
    """A library of isobufsrc_4, inputiso1p_1, clkinvkapwr_2 and the buffer of
    lsbuf_lh_isowell_tap_1 with made-up leakage. ABC's mapper stops on a library of three
    gate classes (it crashed on inverter, AND-NOT and OR alone), so the buffer goes in."""
    corner = config.corner("ss_n40C_1v60")
    isolation = ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    load = {"rise": 0.002, "fall": 0.002}
    cells = [writer.write_cell(config, corner, ISOBUF, made_up_states(corner, ISOBUF, isolation,
                                                                      [1e-12, 2e-12, 3e-12, 4e-12]),
                               {"A": load, "SLEEP": load}),
             writer.write_cell(config, corner, ISO1P, made_up_states(corner, ISO1P, isolation,
                                                                     [5e-13, 6e-13, 7e-13, 8e-13]),
                               {"A": load, "SLEEP": load})]
    inverter = made_up_states(corner, CLKINV, ["!A", "A"], [1e-13, 2e-12])
    inverter["power_KAPWR_W"], inverter["power_VPWR_W"] = inverter["power_VPWR_W"], 0.0
    cells.append(writer.write_cell(config, corner, CLKINV, inverter, {"A": load}))
    buffer = made_up_states(corner, SHIFTER, ["!A", "A"], [1e-12, 1.5e-12])
    buffer["power_LOWLVPWR_W"] = 0.0
    cells.append(writer.write_cell(config, corner, SHIFTER, buffer, {"A": load}))
    path = folder / "four.lib"
    path.write_text(writer.library(writer.write_header(config, corner, "four"), cells))
    return path


def test_wrapper_maps_onto_a_written_library(config, tmp_path):
    used = mapping.map_library(four_cells(config, tmp_path), tmp_path / "map", WRAPPER)
    assert sorted(used) == sorted([ISOBUF, ISO1P, CLKINV])


def two_cells(config, folder):
    """isobufsrc_4 and inputiso1p_1 alone, as the hdll twins are: too few classes for ABC."""
    corner = config.corner("ss_n40C_1v60")
    isolation = ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    load = {"rise": 0.002, "fall": 0.002}
    cells = [writer.write_cell(config, corner, cell, made_up_states(corner, cell, isolation, watts),
                               {"A": load, "SLEEP": load})
             for cell, watts in ((ISOBUF, [1e-12, 2e-12, 3e-12, 4e-12]),
                                 (ISO1P, [5e-13, 6e-13, 7e-13, 8e-13]))]
    path = folder / "two.lib"
    path.write_text(writer.library(writer.write_header(config, corner, "two"), cells))
    return path


def test_two_cells_are_mapped_as_the_gates_they_are(config, tmp_path):
    library = two_cells(config, tmp_path)
    assert mapping.gate_map(library) == {"ANDNOT": (ISOBUF, "A", "SLEEP", "X"),
                                         "OR": (ISO1P, "A", "SLEEP", "X")}
    used = mapping.map_library(library, tmp_path / "map", HDLL_WRAPPER)
    assert sorted(used) == sorted([ISOBUF, ISO1P])


def test_gate_list_short_of_the_wrapper_fails(tmp_path):
    # clkinvkapwr_2 is no two-input gate, so only AND-NOT is offered, and the wrapper's OR and
    # inverter have no cell
    library, _ = char_library(configuration.load(CASES / "writer.toml"), tmp_path)
    assert list(mapping.gate_map(library)) == ["ANDNOT"]
    with pytest.raises(mapping.MappingError):
        mapping.map_library(library, tmp_path / "map", WRAPPER)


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
