import string
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, CLKINV, NETLISTS
from utdrip import capacitance, spice
from utdrip.liberty import writer

TT = "tt_025C_1v80"
EXTRA_FARADS = 10e-15
PULLDOWN = "ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=8"
# The deck under test runs at reltol 1e-4 and reads the pull-down about 0.1 fF low on the
# rising edge, so each edge is allowed 0.25 fF against the pull-down alone.
PULLDOWN_FF = 0.25
DECK = string.Template((CASES / "pulldown_edges.sp").read_text())


def with_extra_load(folder, line):
    folder.mkdir()
    text = (NETLISTS / f"{CLKINV}.spice").read_text()
    text = text.replace(f".ends {CLKINV}", f"{line}\n.ends {CLKINV}")
    path = folder / f"{CLKINV}.spice"
    path.write_text(text)
    return folder


def pulldown_alone(config, folder):
    """Rise and fall capacitance (fF) of the pull-down on its own, from the charge drawn per edge."""
    corner = config.corner(TT)
    deck = DECK.substitute(
        models=config.deck_models(corner), section=corner.models, temp=corner.temp, gmin=f"{capacitance.GMIN:g}",
        vdd=f"{corner.vdd:g}", geometry=PULLDOWN, delay=f"{capacitance.DELAY:g}",
        edge=f"{capacitance.EDGE:g}", width=f"{capacitance.WIDTH:g}",
        period=f"{capacitance.PERIOD:g}", start=f"{capacitance.START:g}",
        stop=f"{capacitance.STOP:g}", step=f"{capacitance.STEP:g}")
    blocks = {block.observation: block
              for block in spice.parse_blocks(spice.run(deck, folder, "pulldown"))}
    figures = {}
    for edge, swing in (("rise", corner.vdd), ("fall", -corner.vdd)):
        block = blocks[edge]
        assert block.converged, block.failures
        figures[edge] = -block.values["charge"] / swing * 1e15
    return figures


@pytest.fixture(scope="module")
def measured(simulator, tmp_path_factory):
    """Pin A of the plain and of the loaded cells (fF), and the pull-down alone."""
    root = tmp_path_factory.mktemp("capacitance")
    folders = {
        "plain": NETLISTS,
        "extra": with_extra_load(root / "extra", f"Cextra A VGND {EXTRA_FARADS:g}"),
        "pulldown": with_extra_load(
            root / "pulldown", f"Xpulldown A KAPWR VGND VNB sky130_fd_pr__nfet_01v8 {PULLDOWN}"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(capacitance.measure, simulator.path, TT, CLKINV,
                                  root / f"run_{name}", folder)
                for name, folder in folders.items()}
        alone = pool.submit(pulldown_alone, simulator, root / "alone")
        found = {name: {edge: value * 1e3 for edge, value in job.result()[0]["A"].items()
                        if edge != "runs"}
                 for name, job in jobs.items()}
        found["alone"] = alone.result()
    return found


# HAND CHARGES
def test_charge_over_swing():
    found = {("A", "-", "rise"): 9.0e-15, ("A", "-", "fall"): -8.1e-15}
    table = capacitance.capacitances(found, 1.8)
    assert table["A"]["rise"] == pytest.approx(0.005, rel=1e-6, abs=0)
    assert table["A"]["fall"] == pytest.approx(0.0045, rel=1e-6, abs=0)


def test_mean_over_held_states_in_both_orders():
    first = {("A", "SLEEP=0", "rise"): 2e-15, ("A", "SLEEP=1", "rise"): 4e-15,
             ("A", "SLEEP=0", "fall"): -4e-15, ("A", "SLEEP=1", "fall"): -2e-15}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        table = capacitance.capacitances(found, 2.0)
        assert table["A"]["rise"] == pytest.approx(0.0015, rel=1e-6, abs=0)
        assert table["A"]["fall"] == pytest.approx(0.0015, rel=1e-6, abs=0)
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
    with pytest.raises(spice.SpiceError, match="not in the log"):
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
def test_added_load_reads_back(measured):
    for edge in ("rise", "fall"):
        added = measured["extra"][edge] - measured["plain"][edge]
        print(f"A {edge}: {measured['plain'][edge]:.4f} fF, with 10 fF added "
              f"{measured['extra'][edge]:.4f} fF")
        assert added == pytest.approx(EXTRA_FARADS * 1e15, rel=0.01, abs=0)


def test_pulldown_sets_rise_apart_from_fall(measured):
    # A weak pull-down draws DC current only while A is high, and the window holds A high for
    # about 4.9 ns after a rising edge but only 0.5 ns before a falling one, so the rising charge
    # is much the larger. A MOS gate alone would not do, because its settled charge is the same
    # on both edges.
    alone = measured["alone"]
    for edge in ("rise", "fall"):
        added = measured["pulldown"][edge] - measured["plain"][edge]
        print(f"A {edge}: {measured['plain'][edge]:.4f} fF, with the pull-down "
              f"{measured['pulldown'][edge]:.4f} fF, pull-down alone {alone[edge]:.4f} fF")
        assert added == pytest.approx(alone[edge], abs=PULLDOWN_FF)
    assert alone["rise"] - alone["fall"] > 20 * PULLDOWN_FF


def test_cell_with_no_input_has_no_pin_to_measure(config, tmp_path):
    found = capacitance.measure(config.path, "tt_025C_1v80", "sky130_fd_sc_hd__lpflow_decapkapwr_3",
                                tmp_path, netlists=NETLISTS)
    assert found == ({}, 0.0)
    assert not any(tmp_path.iterdir())
