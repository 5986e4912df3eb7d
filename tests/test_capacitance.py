from concurrent.futures import ProcessPoolExecutor

import pytest

from conftest import CASES, CLKINV, NETLISTS
from utdrip import capacitance, spice
from utdrip.liberty import writer

TT = "tt_025C_1v80"
EXTRA_FARADS = 10e-15


def with_extra_load(folder):
    folder.mkdir()
    text = (NETLISTS / f"{CLKINV}.spice").read_text()
    text = text.replace(f".ends {CLKINV}", f"Cextra A VGND {EXTRA_FARADS:g}\n.ends {CLKINV}")
    path = folder / f"{CLKINV}.spice"
    path.write_text(text)
    return folder


# HAND CHARGES
def test_charge_over_swing():
    found = {("A", "-", "rise"): 9.0e-15, ("A", "-", "fall"): -8.1e-15}
    table = capacitance.capacitances(found, 1.8)
    assert table["A"]["rise"] == pytest.approx(0.005)
    assert table["A"]["fall"] == pytest.approx(0.0045)


def test_mean_over_held_states_in_both_orders():
    first = {("A", "SLEEP=0", "rise"): 2e-15, ("A", "SLEEP=1", "rise"): 4e-15,
             ("A", "SLEEP=0", "fall"): -4e-15, ("A", "SLEEP=1", "fall"): -2e-15}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        table = capacitance.capacitances(found, 2.0)
        assert table["A"]["rise"] == pytest.approx(0.0015)
        assert table["A"]["fall"] == pytest.approx(0.0015)
        assert table["A"]["runs"] == 4


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="charge over swing"):
        capacitance.capacitances({("A", "-", "rise"): -1e-15, ("A", "-", "fall"): -1e-15}, 1.8)


# LOG BLOCKS
def test_failed_or_missing_run_fails():
    runs = [{"pin": "A", "held": "-", "edge": "rise", "index": "A:-"}]
    failed = spice.Block("A:-", "rise", {"charge": -1e-15}, ["Warning: source stepping failed"], True)
    with pytest.raises(spice.SpiceError, match="source stepping"):
        capacitance.charges([failed], runs)
    with pytest.raises(spice.SpiceError, match="no log block"):
        capacitance.charges([], runs)
    silent = spice.Block("A:-", "rise", {}, [], True)
    with pytest.raises(spice.SpiceError, match="no charge"):
        capacitance.charges([silent], runs)


# TABLE
def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make capacitance"):
        capacitance.read_table(TT, tmp_path)


def test_failed_cell_is_not_read(tmp_path):
    path = capacitance.table_path(TT, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("corner,cell,pin,rise_pF,fall_pF,runs,status,reason\n"
                    f"{TT},{CLKINV},,,,,fail,timestep too small\n")
    assert capacitance.read_table(TT, tmp_path) == {}


def test_capacitance_is_written_and_required(config, tmp_path):
    table = writer.read_states(TT, CASES / "writer")
    states = table[table["cell"] == CLKINV]
    text = writer.write_cell(config, TT, CLKINV, states, {"A": {"rise": 0.0055, "fall": 0.0053}},
                             {"KAPWR": "VPB", "VGND": "VNB"})
    assert "capacitance : 0.0054 ;" in text
    assert "rise_capacitance : 0.0055 ;" in text
    assert "fall_capacitance : 0.0053 ;" in text

    written = writer.write_char(config, TT, tmp_path / "char", root=CASES / "writer",
                                capacitance={})
    assert written == []


# SECOND SIMULATION
def test_added_load_reads_back(simulator, tmp_path):
    loaded = with_extra_load(tmp_path / "loaded")
    with ProcessPoolExecutor(max_workers=2) as pool:
        plain = pool.submit(capacitance.measure, simulator.path, TT, CLKINV, tmp_path / "run0",
                            NETLISTS)
        extra = pool.submit(capacitance.measure, simulator.path, TT, CLKINV, tmp_path / "run1",
                            loaded)
        plain_table, _ = plain.result()
        extra_table, _ = extra.result()
    for edge in ("rise", "fall"):
        added = extra_table["A"][edge] - plain_table["A"][edge]
        print(f"A {edge}: {plain_table['A'][edge] * 1e3:.4f} fF, with 10 fF added "
              f"{extra_table['A'][edge] * 1e3:.4f} fF")
        assert added == pytest.approx(EXTRA_FARADS * 1e12, rel=0.01)
