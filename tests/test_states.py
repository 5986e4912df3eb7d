import pytest

from conftest import CLKINV, ISOBUF, NETLISTS
from utdrip import netlist
from utdrip.spice import Block
from utdrip.states import (DEVICE_FIELDS, OBSERVATIONS, Cellview, analyse, enumerate_states,
                           is_off, settings_of)


@pytest.mark.parametrize("record, off", [
    ({"vgs": 0.0, "vds": 1.8, "vth": 0.78}, True),     # n-channel, gate low
    ({"vgs": -1.6, "vds": -1.6, "vth": 0.83}, True),   # n-channel, source and drain swapped
    ({"vgs": 1.8, "vds": 0.0, "vth": 0.78}, False),    # n-channel, gate high
    ({"vgs": -0.11, "vds": -0.11, "vth": 0.62}, True),  # p-channel
    ({"vgs": 1.95, "vds": 0.0, "vth": 0.62}, False),    # p-channel
])
def test_is_off(record, off):
    assert is_off(record) is off


def test_isobufsrc_states(config):
    subckt = netlist.parse(NETLISTS / f"{ISOBUF}.spice", ISOBUF)
    found = [(state.when, state.levels) for state in enumerate_states(subckt, config.cell(ISOBUF), 1.6)]
    assert found == [("!A&!SLEEP", {"X": 0}), ("!A&SLEEP", {"X": 0}),
                     ("A&!SLEEP", {"X": 1}), ("A&SLEEP", {"X": 0})]


# HAND-BUILT BLOCKS
@pytest.fixture(scope="module")
def view(config):
    subckt = netlist.parse(NETLISTS / f"{CLKINV}.spice", CLKINV)
    corner = config.corner("tt_025C_1v80")
    return Cellview(subckt, config.cell(CLKINV), corner, settings_of(config))


def blocks(view, y, gidl):
    """Five observations of A=1 with Y at y volts; gidl gives the p-channel GIDL by name."""
    vdd = view.corner.vdd
    records = {"X0": {"id": 2.3e-12, "vgs": vdd, "vth": 0.78},
               "X3": {"id": 2.3e-12, "vgs": vdd, "vth": 0.78}}
    for name, current in gidl.items():
        records[name] = {"id": 4.6e-15, "igidl": current, "vgs": 0.0, "vds": vdd, "vth": 0.84}
    well = sum(gidl.values())
    values = {"i(vkapwr)": -1.4e-14, "i(vvpwr)": 0.0, "i(vvpb)": -well, "i(vvnb)": 0.0,
              "i(vvgnd)": well + 1.4e-14, "v(y)": y - vdd}
    for device in view.subckt.devices:
        for field in DEVICE_FIELDS:
            values[f"{device.probe()}[{field}]"] = records[device.name].get(field, 0.0)
    return [Block("s1", name, dict(values), closed=True) for name in OBSERVATIONS]


def state_row(view, y, gidl):
    states = [state for state in enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if state.when == "A"]
    rows, _ = analyse(blocks(view, y, gidl), [], view, states)
    return rows[0]


@pytest.mark.parametrize("y, status", [(0.17, "pass"), (0.19, "fail")])
def test_output_level(view, y, status):
    row = state_row(view, y, {"X1": 1.5e-12, "X2": 1.5e-12, "X4": 1.5e-12})
    assert row["status"] == status
    if status == "fail":
        assert row["accepted"] == 0 and "Y at 0.19 V, expected 0 V" in row["reason"]
    else:
        assert row["power_KAPWR_W"] == pytest.approx(1.8 * (1.4e-14 + 4.5e-12))


@pytest.mark.parametrize("gidl, greatest", [
    ({"X1": 1.5e-12, "X2": 1.4e-12, "X4": 1.3e-12}, "X1"),
    ({"X1": 1.3e-12, "X2": 1.4e-12, "X4": 1.5e-12}, "X4"),
])
def test_leaking_device(view, gidl, greatest):
    row = state_row(view, 0.0, gidl)
    assert row["status"] == "pass"
    assert row["leaking_device"] == greatest  # the on n-channel pair leaks more but is not off
    assert row["leaking_current_A"] == pytest.approx(4.6e-15 + gidl[greatest])
