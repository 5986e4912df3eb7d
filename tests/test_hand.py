import string
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, CLKINV, NETLISTS
from utdrip import spice, states

DECK = string.Template((CASES / "hand_pfet.sp").read_text())
NFET_DECK = string.Template((CASES / "hand_nfet.sp").read_text())


def devices(kind, supply, well):
    """(name, drain, source, geometry) of every device of clkinvkapwr_2 of one kind."""
    found = []
    for line in (NETLISTS / f"{CLKINV}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and kind in words[5]:
            assert words[2] == "A" and words[4] == well and {words[1], words[3]} == {"Y", supply}
            found.append((words[0], words[1], words[3], " ".join(words[6:])))
    return found


def pfets():
    return devices("pfet", "KAPWR", "VPB")


def cell_run(pool, simulator, corner, folder):
    """The states session and the session at ten times gmin of clkinvkapwr_2."""
    return (pool.submit(states.simulate, simulator.path, corner.name, CLKINV, folder / "states",
                        corner.gmin, netlists=NETLISTS),
            pool.submit(states.simulate, simulator.path, corner.name, [CLKINV], folder / "resolve",
                        10 * corner.gmin, netlists=NETLISTS, resolve_only=True))


def cell_row(simulator, corner, runs, state):
    (blocks, _), (coarse, _) = (job.result() for job in runs)
    rows, _ = states.measure(simulator.path, corner.name, CLKINV, blocks, coarse, netlists=NETLISTS)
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


def one_device(corner, models, folder, drain, source, geometry):
    """Power drawn by one off device from its supply side and its well, in W."""
    block = hand_block(DECK, corner, models, folder, {"Y": "out", "KAPWR": "supply"},
                       drain, source, geometry)
    well, channel = -block.values["i(vwell)"], -block.values["i(vsupply)"]
    return corner.vdd * (well + channel)


def with_hands(simulator, corner, folder, state, measure, devices):
    """The cell's state row, and one figure per device from its own deck."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = cell_run(pool, simulator, corner, folder)
        hands = {name: pool.submit(measure, corner, simulator.models, folder / name,
                                   drain, source, geometry)
                 for name, drain, source, geometry in devices}
        row = cell_row(simulator, corner, runs, state)
        return row, {name: job.result() for name, job in hands.items()}


def test_gidl_of_clkinvkapwr(simulator, tmp_path):
    corner = simulator.corner("tt_025C_1v80")
    assert (corner.vdd, corner.temp) == (1.8, 25.0)
    devices = pfets()
    assert len(devices) == 3

    row, hand = with_hands(simulator, corner, tmp_path, "A=1", one_device, devices)

    total = sum(hand.values())
    print(f"\nhand: {' + '.join(f'{name} {value:.4e}' for name, value in hand.items())} "
          f"= {total:.4e} W; states KAPWR {row['power_KAPWR_W']:.4e} W, "
          f"VPWR {row['power_VPWR_W']:.4e} W")
    assert row["current_VPB_A"] > 0.99 * (row["current_VPB_A"] + row["current_KAPWR_A"])
    assert row["power_KAPWR_W"] == pytest.approx(total, rel=0.05)
    assert abs(row["power_VPWR_W"]) < 0.01 * total


# KAPWR SHARE AT SS
def channel_current(corner, models, folder, drain, source, geometry):
    """Subthreshold current (A) of one off nfet_01v8 with its Y side at VDD."""
    block = hand_block(NFET_DECK, corner, models, folder, {"Y": "out", "VGND": "ground"},
                       drain, source, geometry)
    return block.values["i(vground)"]


def test_kapwr_share_at_ss(simulator, tmp_path):
    # With A low the pfets tie Y to KAPWR, and KAPWR feeds the two off nfets: the gmin
    # current across each drain junction at VDD plus each channel's subthreshold current.
    corner = simulator.corner("ss_n40C_1v60")
    assert (corner.vdd, corner.temp, corner.gmin) == (1.6, -40.0, 1e-18)
    nfets = devices("nfet", "VGND", "VNB")
    assert len(nfets) == 2

    row, channel = with_hands(simulator, corner, tmp_path, "A=0", channel_current, nfets)

    junctions = len(nfets) * corner.gmin * corner.vdd
    hand = corner.vdd * (junctions + sum(channel.values()))
    print(f"\nhand: 2 x gmin x VDD {junctions:.4e} A + channels "
          f"{' + '.join(f'{name} {value:.4e}' for name, value in channel.items())} A "
          f"-> {hand:.4e} W; states KAPWR {row['power_KAPWR_W']:.4e} W, zero-gmin "
          f"{row['zero_gmin_KAPWR_W']:.4e} W")
    assert all(1e-20 < value < 1e-18 for value in channel.values())
    assert row["power_KAPWR_W"] == pytest.approx(hand, rel=0.05)
    assert row["unresolved"] == "KAPWR"
    assert row["node_move_V"] < 1e-3
    assert row["zero_gmin_KAPWR_W"] == pytest.approx(corner.vdd * sum(channel.values()), rel=0.05)
