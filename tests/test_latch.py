import shutil
import subprocess

import pandas as pd
import pytest

from conftest import ISOBUF, NETLISTS
from utdrip import netlist, states
from utdrip.liberty import writer
from utdrip.records import STATE_COLUMNS
from utdrip.spice import Block
from utdrip.states import (DEVICE_FIELDS, LEVEL_LOST, OBSERVATIONS, Cellview, analyse,
                           dropped_states, enumerate_states, free_nodes, settings_of)

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SS = "ss_n40C_1v60"


@pytest.fixture(scope="module")
def subckt():
    return netlist.parse(NETLISTS / f"{LATCH}.spice", LATCH)


# STATES
def test_six_legal_states(config, subckt):
    cell = config.cell(LATCH)
    found = enumerate_states(subckt, cell, 1.6)
    assert [state.when for state in found] == [
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q",
        "D&SLEEP_B&Q"]
    assert dropped_states(subckt, cell) == [
        ("D=0 SLEEP_B=1 Q=1", "SLEEP_B=1 makes the latch transparent, so the stored level follows D"),
        ("D=1 SLEEP_B=1 Q=0", "SLEEP_B=1 makes the latch transparent, so the stored level follows D")]
    held = found[1]
    assert held.label == "D=0 SLEEP_B=0 Q=1" and held.levels == {"Q": 1}
    assert held.named == {"Q": 1, "a_629_21": 1, "a_476_47": 0}


# STORAGE NODES
def test_storage_nodes_from_the_loop(subckt):
    assert netlist.storage_nodes(subckt, "Q") == {"a_629_21": True, "a_476_47": False}


def test_cell_without_feedback_fails():
    isobuf = netlist.parse(NETLISTS / f"{ISOBUF}.spice", ISOBUF)
    with pytest.raises(netlist.NetlistError, match=f"{ISOBUF} has no feedback loop"):
        netlist.storage_nodes(isobuf, "X")


def test_latch_with_its_loop_cut_fails(config, tmp_path):
    # X4 and X8 feed the stored level back into a_476_47; without them nothing is stored.
    text = (NETLISTS / f"{LATCH}.spice").read_text()
    cut = "\n".join(line for line in text.splitlines()
                    if not line.startswith(("X4 ", "X8 ")))
    path = tmp_path / f"{LATCH}.spice"
    path.write_text(cut + "\n")
    with pytest.raises(netlist.NetlistError, match=f"{LATCH} has no feedback loop"):
        enumerate_states(netlist.parse(path, LATCH), config.cell(LATCH), 1.6)


# HELD OBSERVATIONS
@pytest.fixture(scope="module")
def view(config, subckt):
    return Cellview(subckt, config.cell(LATCH), config.corner(SS), settings_of(config))


def blocks(view, state, flipped=(), names=OBSERVATIONS):
    """Observations of one state; the flipped ones end at the other stored level."""
    vdd = view.corner.vdd
    result = []
    for name in names:
        level = {node: bit for node, bit in state.named.items()}
        if name in flipped:
            level = {node: 1 - bit for node, bit in level.items()}
        values = {"i(vvpwr)": -1e-12, "i(vvpb)": 0.0, "i(vvnb)": 0.0, "i(vvgnd)": 1e-12,
                  "v(hold)": 0.0}
        for node in free_nodes(view.subckt, view.cell):
            bit = level.get(node.name, 0)
            values[f"v({node.spice.lower()})"] = bit * vdd - vdd
        for device in view.subckt.devices:
            for field in DEVICE_FIELDS:
                values[f"{device.probe()}[{field}]"] = 0.0
        result.append(Block(state.index, name, values, closed=True))
    return result


def held_row(view, flipped):
    state = enumerate_states(view.subckt, view.cell, view.corner.vdd)[1]
    rows, observation_rows = analyse(blocks(view, state, flipped),
                                     blocks(view, state, names=["op"]), view, [state])
    return rows[0], observation_rows


def test_flipped_observation_is_rejected(view):
    row, observation_rows = held_row(view, flipped=("settle_high",))
    rejected, = [item for item in observation_rows if not item["accepted"]]
    assert rejected["observation"] == "settle_high"
    assert rejected["reason"].startswith(LEVEL_LOST) and "expected" in rejected["reason"]
    assert row["status"] == "pass" and row["kept_level"] == "4/5"


def test_state_left_with_two_observations_fails(view):
    row, _ = held_row(view, flipped=("op", "op_gmin", "settle_high"))
    assert row["status"] == "fail" and "2 observations in range, 3 needed" in row["reason"]
    assert row["kept_level"] == "2/5"


# WRITTEN LATCH
def latch_states(corner):
    rows = []
    for number, (label, when) in enumerate([
            ("D=0 SLEEP_B=0 Q=0", "!D&!SLEEP_B&!Q"), ("D=0 SLEEP_B=0 Q=1", "!D&!SLEEP_B&Q"),
            ("D=0 SLEEP_B=1 Q=0", "!D&SLEEP_B&!Q"), ("D=1 SLEEP_B=0 Q=0", "D&!SLEEP_B&!Q"),
            ("D=1 SLEEP_B=0 Q=1", "D&!SLEEP_B&Q"), ("D=1 SLEEP_B=1 Q=1", "D&SLEEP_B&Q")]):
        rows.append(dict.fromkeys(STATE_COLUMNS, None) | {
            "corner": corner.name, "cell": LATCH, "state": label, "when": when, "status": "pass",
            "vdd": corner.vdd, "total_W": (1 + number) * 1e-12,
            "power_VPWR_W": (1 + number) * 1e-12})
    return pd.DataFrame(rows, columns=STATE_COLUMNS)


def test_latch_group_read_by_opensta(config, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    corner = config.corner(SS)
    loads = {"D": {"rise": 0.002, "fall": 0.002}, "SLEEP_B": {"rise": 0.003, "fall": 0.003}}
    text = writer.write_cell(config, corner, LATCH, latch_states(corner), loads)
    assert 'latch ("IQ", "IQ_N") {\n      enable : "SLEEP_B" ;\n      data_in : "D" ;' in text
    assert 'function : "IQ" ;' in text
    assert 'leakage_state_greatest : "D&SLEEP_B&Q" ;' in text
    library = tmp_path / "latch.lib"
    library.write_text(writer.library(writer.write_header(config, corner, "latch_case"), [text]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs [get_lib_cells */{LATCH}]\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "warning" not in (done.stdout + done.stderr).lower()
    assert "error" not in (done.stdout + done.stderr).lower()


# NEWTON LIMITS
@pytest.mark.parametrize("cells, limit", [([LATCH], 2000), ([ISOBUF], 100), ([ISOBUF, LATCH], 2000)])
def test_release_of_a_stored_level_takes_the_held_limit(simulator, cells, limit):
    entries = []
    for name in cells:
        corner, cell, found, path = netlist.prepare(simulator, SS, name, NETLISTS)
        entries.append((cell, found, path))
    deck = states.build_deck(simulator, corner, entries, corner.gmin,
                             states.tolerances_of(simulator), resolve_only=len(cells) > 1)
    assert f"option itl1=2000 itl2={limit}\n" in deck
