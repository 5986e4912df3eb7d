import string
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, CLKINV, NETLISTS
from utdrip import spice, states

PFET_DECK = string.Template((CASES / "hand_pfet.sp").read_text())
NFET_DECK = string.Template((CASES / "hand_nfet.sp").read_text())
KAPWR16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"


def devices(cell, kind, gate, ends):
    """(name, drain, source, geometry) of every device of one kind, gate net and channel ends."""
    found = []
    for line in (NETLISTS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and kind in words[5]:
            if words[2] == gate and {words[1], words[3]} == set(ends):
                found.append((words[0], words[1], words[3], " ".join(words[6:])))
    return found


def cell_run(pool, simulator, corner, folder, cell):
    """The states session and the session at ten times gmin of one cell."""
    return (pool.submit(states.simulate, simulator.path, corner.name, cell, folder / "states",
                        corner.gmin, netlists=NETLISTS),
            pool.submit(states.simulate, simulator.path, corner.name, [cell], folder / "resolve",
                        10 * corner.gmin, netlists=NETLISTS, resolve_only=True))


def cell_row(simulator, corner, runs, cell, state):
    (blocks, _), (coarse, _) = (job.result() for job in runs)
    rows, _ = states.measure(simulator.path, corner.name, cell, blocks, coarse, netlists=NETLISTS)
    row, = [row for row in rows if row["state"] == state]
    assert row["status"] == "pass", row["reason"]
    return row


def hand_block(template, corner, models, folder, sides, drain, source, geometry):
    deck = template.substitute(models=models, section=corner.models, temp=corner.temp,
                               gmin=f"{corner.gmin:g}", vdd=corner.vdd, drain=sides[drain],
                               source=sides[source], geometry=geometry)
    block, = spice.parse_blocks(spice.run(deck, folder, "hand"))
    assert block.converged, block.failures
    return block


def pfet_power(corner, models, folder, sides, drain, source, geometry):
    """Power drawn by one off pfet_01v8_hvt from its supply side and its well, in W."""
    block = hand_block(PFET_DECK, corner, models, folder, sides, drain, source, geometry)
    well, channel = -block.values["i(vwell)"], -block.values["i(vsupply)"]
    return corner.vdd * (well + channel)


def channel_current(corner, models, folder, sides, drain, source, geometry):
    """Subthreshold current (A) of one off nfet_01v8 with its high side at VDD."""
    block = hand_block(NFET_DECK, corner, models, folder, sides, drain, source, geometry)
    return block.values["i(vground)"]


def with_hands(simulator, corner, folder, cell, state, parts):
    """The cell's state row, and one figure per device from its own deck.

    parts: [(measure, sides, devices)], sides naming the deck node of each channel end."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = cell_run(pool, simulator, corner, folder, cell)
        hands = {name: pool.submit(measure, corner, simulator.deck_models(corner), folder / name,
                                   sides, drain, source, geometry)
                 for measure, sides, found in parts
                 for name, drain, source, geometry in found}
        row = cell_row(simulator, corner, runs, cell, state)
        return row, {name: job.result() for name, job in hands.items()}


def listed(hand):
    return " + ".join(f"{name} {value:.4e}" for name, value in hand.items())


# GIDL OF CLKINVKAPWR_2 AT TT
def test_gidl_of_clkinvkapwr(simulator, tmp_path):
    corner = simulator.corner("tt_025C_1v80")
    assert (corner.vdd, corner.temp) == (1.8, 25.0)
    pfets = devices(CLKINV, "pfet", "A", ("Y", "KAPWR"))
    assert len(pfets) == 3

    row, hand = with_hands(simulator, corner, tmp_path, CLKINV, "A=1",
                           [(pfet_power, {"Y": "out", "KAPWR": "supply"}, pfets)])

    total = sum(hand.values())
    print(f"\nhand: {listed(hand)} = {total:.4e} W; states KAPWR {row['power_KAPWR_W']:.4e} W, "
          f"VPWR {row['power_VPWR_W']:.4e} W")
    assert row["current_VPB_A"] > 0.99 * (row["current_VPB_A"] + row["current_KAPWR_A"])
    assert row["power_KAPWR_W"] == pytest.approx(total, rel=0.05, abs=0)
    assert abs(row["power_VPWR_W"]) < 0.01 * total


# KAPWR SHARE OF CLKINVKAPWR_2 AT SS
@pytest.mark.parametrize("name, vdd", [("ss_n40C_1v60", 1.6), ("ss_n40C_1v76", 1.76)])
def test_kapwr_share_at_ss(simulator, tmp_path, name, vdd):
    # With A low the pfets tie Y to KAPWR, and KAPWR feeds the two off nfets: the gmin
    # current across each drain junction at VDD plus each channel's subthreshold current.
    corner = simulator.corner(name)
    assert (corner.vdd, corner.temp, corner.gmin) == (vdd, -40.0, 1e-18)
    nfets = devices(CLKINV, "nfet", "A", ("Y", "VGND"))
    assert len(nfets) == 2

    row, channel = with_hands(simulator, corner, tmp_path, CLKINV, "A=0",
                              [(channel_current, {"Y": "out", "VGND": "ground"}, nfets)])

    junctions = len(nfets) * corner.gmin * corner.vdd
    hand = corner.vdd * (junctions + sum(channel.values()))
    print(f"\nhand: 2 x gmin x VDD {junctions:.4e} A + channels {listed(channel)} A "
          f"-> {hand:.4e} W; states KAPWR {row['power_KAPWR_W']:.4e} W, zero-gmin "
          f"{row['zero_gmin_KAPWR_W']:.4e} W")
    assert all(1e-20 < value < 1e-18 for value in channel.values())
    assert row["power_KAPWR_W"] == pytest.approx(hand, rel=0.05, abs=0)
    assert row["unresolved"] == "KAPWR"
    assert row["node_move_V"] < 1e-3
    assert row["zero_gmin_KAPWR_W"] == pytest.approx(corner.vdd * sum(channel.values()), rel=0.05, abs=0)


# SUPPLY SPLIT OF ISOBUFSRCKAPWR_16 AT TT
def test_split_of_isobufsrckapwr(simulator, tmp_path):
    # With A and SLEEP low, a_147_47 and a_255_297 sit at VPWR, a_341_47 is low and
    # a_1122_47 is pulled to KAPWR, so X is low. KAPWR feeds the sixteen off output pfets
    # (channel and well) and, through the on pfets from KAPWR, the four off nfets on
    # a_1122_47. VPWR feeds the four off pfets between a_255_297 and a_341_47 and, through
    # the on X26, the off nfet on a_147_47.
    corner = simulator.corner("tt_025C_1v80")
    output = devices(KAPWR16, "pfet", "a_1122_47", ("X", "KAPWR"))
    middle = devices(KAPWR16, "pfet", "a_147_47", ("a_255_297", "a_341_47"))
    pulldown = devices(KAPWR16, "nfet", "a_341_47", ("a_1122_47", "VGND"))
    inverter = devices(KAPWR16, "nfet", "A", ("a_147_47", "VGND"))
    assert (len(output), len(middle), len(pulldown), len(inverter)) == (16, 4, 4, 1)

    row, hand = with_hands(simulator, corner, tmp_path, KAPWR16, "A=0 SLEEP=0", [
        (pfet_power, {"X": "out", "KAPWR": "supply"}, output),
        (pfet_power, {"a_341_47": "out", "a_255_297": "supply"}, middle),
        (channel_current, {"a_1122_47": "out", "VGND": "ground"}, pulldown),
        (channel_current, {"a_147_47": "out", "VGND": "ground"}, inverter)])

    def summed(found, scale=1.0):
        return scale * sum(hand[name] for name, *_ in found)

    kapwr = summed(output) + summed(pulldown, corner.vdd)
    vpwr = summed(middle) + summed(inverter, corner.vdd)
    print(f"\nhand: KAPWR {kapwr:.4e} W, VPWR {vpwr:.4e} W; states KAPWR "
          f"{row['power_KAPWR_W']:.4e} W, VPWR {row['power_VPWR_W']:.4e} W")
    assert row["power_KAPWR_W"] == pytest.approx(kapwr, rel=0.05, abs=0)
    assert row["power_VPWR_W"] == pytest.approx(vpwr, rel=0.05, abs=0)
    assert row["current_VPB_A"] > 0.5 * (row["current_KAPWR_A"] + row["current_VPWR_A"])


# LOWLVPWR SHARE OF THE LEVEL SHIFTER AT TT
def test_lowlvpwr_share_of_the_shifter(simulator, tmp_path):
    # With A high the input pfet X10, alone in its LOWLVPWR well, is off with its drain
    # pulled low by X14, so LOWLVPWR feeds only its channel and its well.
    corner = simulator.corner("tt_025C_1v80")
    isolated = devices(SHIFTER, "pfet", "A", ("a_505_297", "LOWLVPWR"))
    assert [name for name, *_ in isolated] == ["X10"]

    row, hand = with_hands(simulator, corner, tmp_path, SHIFTER, "A=1",
                           [(pfet_power, {"a_505_297": "out", "LOWLVPWR": "supply"}, isolated)])

    print(f"\nhand: {listed(hand)} W; states LOWLVPWR {row['power_LOWLVPWR_W']:.4e} W, "
          f"VPWR {row['power_VPWR_W']:.4e} W")
    assert row["power_LOWLVPWR_W"] == pytest.approx(sum(hand.values()), rel=0.05, abs=0)
