import dataclasses

import pytest

from conftest import NETLISTS
from utdrip import lowsupply, netlist
from utdrip.config import ConfigError
from utdrip.spice import Block, index_blocks
from utdrip.states import DEVICE_FIELDS, OBSERVATIONS, Cellview, analyse, enumerate_states, settings_of

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def subckt():
    return netlist.parse(NETLISTS / f"{SHIFTER}.spice", SHIFTER)


# PINS AND WELLS
def test_pins_and_wells(config, subckt):
    cell = config.cell(SHIFTER)
    assert "VNB" not in subckt.ports and "VNB" not in cell.pg_types
    netlist.check_pins(subckt, cell)
    view = Cellview(subckt, cell, config.corner(TT), settings_of(config))
    assert sorted(device.name for device in view.in_vpb) == ["X0", "X11", "X12", "X13"]
    isolated, = [device for device in subckt.devices if device.bulk == "LOWLVPWR"]
    assert isolated.name == "X10" and view.feeds["X10"] == "LOWLVPWR"


def test_body_off_the_rails_is_refused(config, tmp_path):
    text = (NETLISTS / f"{SHIFTER}.spice").read_text()
    path = tmp_path / f"{SHIFTER}.spice"
    path.write_text(text.replace("X14 a_505_297 A VGND VGND", "X14 a_505_297 A VGND a_714_58"))
    with pytest.raises(netlist.NetlistError, match="X14"):
        netlist.check_pins(netlist.parse(path, SHIFTER), config.cell(SHIFTER))


# INPUT AT THE LOWLVPWR LEVEL
def test_input_driven_at_lowlvpwr(config, subckt):
    cell = config.cell(SHIFTER)
    found = {state.label: state for state in enumerate_states(subckt, cell, 1.8, levels={"LOWLVPWR": 1.2})}
    assert found["A=1"].alters == ["alter VA dc=-0.6"]
    assert found["A=0"].alters == ["alter VA dc=-1.8"]
    kit = {state.label: state for state in enumerate_states(subckt, cell, 1.8)}
    assert kit["A=1"].alters == ["alter VA dc=0"]


def blocks(view, state, x):
    vdd = view.corner.vdd
    values = {"i(vlowlvpwr)": -1e-14, "i(vvpwr)": -1e-12, "i(vvpb)": 0.0, "i(vvgnd)": 1.01e-12,
              "v(hold)": 0.0}
    for node in (["X"] + [f"x1.{name}" for name in view.subckt.inner_nodes()]):
        values[f"v({node.lower()})"] = -vdd
    values["v(x)"] = x - vdd
    for device in view.subckt.devices:
        for field in DEVICE_FIELDS:
            values[f"{device.probe()}[{field}]"] = 0.0
    return [Block(state.index, name, dict(values), closed=True, gmin_stepped=name == "op_gmin")
            for name in OBSERVATIONS]


@pytest.mark.parametrize("x, status", [(1.8 - 0.17, "pass"), (1.8 - 0.19, "fail")])
def test_output_judged_against_vpwr(config, subckt, x, status):
    corner = config.corner(TT)
    levels = {"LOWLVPWR": 1.2}
    view = Cellview(subckt, config.cell(SHIFTER), corner, settings_of(config), levels=levels)
    state, = [item for item in enumerate_states(subckt, view.cell, corner.vdd, levels=levels)
              if item.label == "A=1"]
    rows, _ = analyse(blocks(view, state, x), [block for block in blocks(view, state, x)
                                               if block.observation == "op"], view, [state])
    assert rows[0]["status"] == status
    if status == "pass":
        # LOWLVPWR power is taken at its own level, not at VDD
        assert rows[0]["power_LOWLVPWR_W"] == pytest.approx(1.2 * 1e-14, rel=1e-6, abs=0)
    else:
        assert "X at 1.61 V, expected 1.8 V" in rows[0]["reason"]


# LOW-SUPPLY STUDY
@pytest.mark.parametrize("levels", [[1.2, 1.8], [], [0.0]])
def test_study_levels_below_vpwr(config, levels):
    bad = dataclasses.replace(config, lowsupply={"corner": TT, "levels_V": levels})
    with pytest.raises(ConfigError):
        lowsupply.plan(bad)


def test_study_table_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make lowsupply"):
        lowsupply.read_table(TT, tmp_path)


# VPWRIN IN BOTH DIRECTIONS
HL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"


@pytest.mark.parametrize("pairs, refused", [
    ([[1.2, 1.8], [1.8, 1.2]], False),
    ([[1.8, 1.8]], True),          # neither under VDD
    ([[2.0, 1.8]], True),          # over VDD
    ([[1.2, 1.2]], True),          # neither at VDD
    ([[1.2]], True),
])
def test_directions_hold_one_supply_at_vdd(config, pairs, refused):
    found = dataclasses.replace(config, lowsupply={"corner": TT, "levels_V": [1.2],
                                                   "directions_V": pairs})
    corner = found.corner(TT)
    if refused:
        with pytest.raises(ConfigError, match="directions_V"):
            lowsupply.directions(found, corner)
    else:
        assert lowsupply.directions(found, corner) == [(1.2, 1.8), (1.8, 1.2)]


def test_directions_table_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make lowsupply"):
        lowsupply.read_directions(TT, tmp_path)


def test_vpwrin_over_vpwr_against_the_states_at_vdd(simulator, tmp_path):
    # With A high the input pfet is off and its well sits on VPWRIN, so the VPWRIN share does
    # not depend on VPWR: VPWRIN at 1.8 V over VPWR at 1.2 V must read the share that the
    # states run reads with every supply at 1.8 V (2.708 pW at tt).
    from utdrip import states
    rows = lowsupply.measure_direction(simulator.path, TT, HL, 1.8, 1.2, tmp_path / "turned",
                                       NETLISTS)
    high = next(row for row in rows if row["state"] == "A=1")
    blocks, _ = states.simulate(simulator.path, TT, HL, tmp_path / "states",
                                simulator.corner(TT).gmin, netlists=NETLISTS)
    corner, cell, subckt, _ = netlist.prepare(simulator, TT, HL, NETLISTS)
    view = Cellview(subckt, cell, corner, settings_of(simulator))
    index = index_blocks(blocks)
    state = next(item for item in enumerate_states(subckt, cell, corner.vdd) if item.label == "A=1")
    at_vdd = states.measure_state(index, view, state)
    assert high["status"] == "pass" and at_vdd.passed
    assert high["power_VPWRIN_W"] == pytest.approx(at_vdd.power["VPWRIN"], rel=1e-3, abs=0)
    assert high["power_VPWR_W"] < 0.2 * at_vdd.power["VPWR"]
