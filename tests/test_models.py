import shutil

import pytest

from conftest import NETLISTS
from utdrip import models, netlist, spice
from utdrip.config import ROOT, load

PASS_LVT = "sky130_fd_pr__special_nfet_pass_lvt"  # only in the dropped specialized_cells file
FETS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def kit_file(config, name):
    return (models.Path(config.models).parent / name).resolve()


def test_section_keeps_fet_files_only(config, tmp_path):
    out = models.generate(config.models, "ss", FETS, tmp_path / "ss.spice")
    text = out.read_text()
    assert text.splitlines()[2] == ".lib ss" and text.rstrip().endswith(".endl ss")
    includes = [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]
    assert [models.Path(path).name for path in includes] == [
        "parameters_fet_ss.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice", "ss.spice"]
    assert ".param mismatch_factor=1" in text
    assert "models_bjt" not in text and "rescap" not in text


def test_section_without_fet_models_fails(config, tmp_path):
    library = tmp_path / "short.lib.spice"
    kept = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice"]
    library.write_text(".lib ss\n" + "".join(f'.include "{kit_file(config, name)}"\n' for name in kept)
                       + ".endl ss\n")
    with pytest.raises(models.ModelError, match="defines no sky130_fd_pr__nfet_01v8, "
                                                "sky130_fd_pr__pfet_01v8_hvt"):
        models.generate(library, "ss", FETS, tmp_path / "ss.spice")


def test_cell_with_a_model_left_out_fails(config, tmp_path):
    shutil.copytree(NETLISTS, tmp_path / "netlists")
    path = tmp_path / "netlists" / "sky130_fd_sc_hd__lpflow_inputiso1p_1.spice"
    text = path.read_text()
    path.write_text(text.replace("X2 X a_68_297 VGND VNB sky130_fd_pr__nfet_01v8",
                                 f"X2 X a_68_297 VGND VNB {PASS_LVT}", 1))
    needed = models.needed_models(config, tmp_path / "netlists")
    assert PASS_LVT in needed
    with pytest.raises(models.ModelError, match=f"defines no {PASS_LVT}"):
        models.generate(config.models, "ss", needed, tmp_path / "ss.spice")


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.endl tt\n", "no closed section ss"),
    (".lib ss\n.param a=1\n", "no closed section ss"),
    (".lib ss\n.param a=1\n.endl ss\n", "none of the FET files"),
])
def test_garbled_library_fails(tmp_path, text, message):
    library = tmp_path / "lib.spice"
    library.write_text(text)
    with pytest.raises(models.ModelError, match=message):
        models.generate(library, "ss", FETS, tmp_path / "out.spice")


def test_missing_library_fails(tmp_path):
    with pytest.raises(models.ModelError, match="not found"):
        models.generate(tmp_path / "none.spice", "ss", FETS, tmp_path / "out.spice")


# NETLISTS OF THE NEW CELLS
CELLS = ["sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"]


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist_fails(config, tmp_path, cell):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.prepare(config, "ss_n40C_1v60", cell, tmp_path)
    with pytest.raises(models.ModelError, match="missing"):
        models.needed_models(config, tmp_path)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("damage", ["no ends", "short device", "no devices"])
def test_garbled_netlist_fails(config, tmp_path, cell, damage):
    text = (NETLISTS / f"{cell}.spice").read_text()
    lines = text.splitlines()
    if damage == "no ends":
        lines = [line for line in lines if not line.startswith(".ends")]
    elif damage == "short device":
        index = next(number for number, line in enumerate(lines) if line.startswith("X0 "))
        lines[index] = " ".join(lines[index].split()[:4])
    else:
        lines = [line for line in lines if not line.startswith("X")]
    (tmp_path / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(netlist.NetlistError):
        netlist.prepare(config, "ss_n40C_1v60", cell, tmp_path)


# GENERATED FILE AGAINST THE WHOLE SECTION
def blocks(**values):
    return [spice.Block("s0", "op", dict(values), [], True)]


@pytest.mark.parametrize("first, second", [(1e-12, 1e-12 * (1 + 0.9e-9)), (1e-12 * (1 + 0.9e-9), 1e-12)])
def test_load_within_limit(first, second):
    count, worst, _ = models.compare_blocks(blocks(a=first, b=0.0), blocks(a=second, b=0.0))
    assert count == 2 and 0 < worst <= models.LOAD_RELATIVE


@pytest.mark.parametrize("first, second", [(1e-12, 1e-12 * (1 + 1.1e-9)), (1e-12 * (1 + 1.1e-9), 1e-12)])
def test_load_past_limit(first, second):
    _, worst, where = models.compare_blocks(blocks(a=first), blocks(a=second))
    assert worst > models.LOAD_RELATIVE and where == "s0 op a"


def test_load_with_a_value_or_block_missing_fails():
    with pytest.raises(models.ModelError, match="different values"):
        models.compare_blocks(blocks(a=1.0, b=2.0), blocks(a=1.0))
    with pytest.raises(models.ModelError, match="different blocks"):
        models.compare_blocks(blocks(a=1.0), [])
    with pytest.raises(models.ModelError, match="no value"):
        models.compare_blocks(blocks(), blocks())


def test_model_file_is_absolute_from_a_relative_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    found = load("utdrip.toml").model_file("ss_n40C_1v60")
    assert found.is_absolute() and found == ROOT / "build" / "models" / "ss_n40C_1v60.spice"
