import string
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, CLKINV, NETLISTS
from utdrip import spice, states

DECK = string.Template((CASES / "hand_pfet.sp").read_text())


def pfets():
    """(name, drain, source, geometry) of every p-channel device of clkinvkapwr_2."""
    found = []
    for line in (NETLISTS / f"{CLKINV}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "pfet" in words[5]:
            assert words[2] == "A" and words[4] == "VPB" and {words[1], words[3]} == {"Y", "KAPWR"}
            found.append((words[0], words[1], words[3], " ".join(words[6:])))
    return found


def one_device(corner, models, folder, drain, source, geometry):
    """Power drawn by one off device from its supply side and its well, in W."""
    sides = {"Y": "out", "KAPWR": "supply"}
    deck = DECK.substitute(models=models, section=corner.models, temp=corner.temp,
                           gmin=f"{corner.gmin:g}", vdd=corner.vdd, drain=sides[drain],
                           source=sides[source], geometry=geometry)
    block, = spice.parse_blocks(spice.run(deck, folder, "hand"))
    assert block.converged, block.failures
    well, channel = -block.values["i(vwell)"], -block.values["i(vsupply)"]
    return corner.vdd * (well + channel)


def test_gidl_of_clkinvkapwr(simulator, tmp_path):
    corner = simulator.corner("tt_025C_1v80")
    assert (corner.vdd, corner.temp) == (1.8, 25.0)
    devices = pfets()
    assert len(devices) == 3

    with ThreadPoolExecutor(max_workers=4) as pool:
        cell = pool.submit(states.simulate, simulator.path, corner.name, CLKINV, tmp_path / "states",
                           corner.gmin, netlists=NETLISTS)
        hands = {name: pool.submit(one_device, corner, simulator.models, tmp_path / name,
                                   drain, source, geometry)
                 for name, drain, source, geometry in devices}
        blocks, _ = cell.result()
        hand = {name: job.result() for name, job in hands.items()}

    rows, _ = states.measure(simulator.path, corner.name, CLKINV, blocks, [], netlists=NETLISTS)
    row, = [row for row in rows if row["state"] == "A=1"]
    assert row["status"] == "pass", row["reason"]
    total = sum(hand.values())
    print(f"\nhand: {' + '.join(f'{name} {value:.4e}' for name, value in hand.items())} "
          f"= {total:.4e} W; states KAPWR {row['power_KAPWR_W']:.4e} W, "
          f"VPWR {row['power_VPWR_W']:.4e} W")
    assert row["current_VPB_A"] > 0.99 * (row["current_VPB_A"] + row["current_KAPWR_A"])
    assert row["power_KAPWR_W"] == pytest.approx(total, rel=0.05)
    assert abs(row["power_VPWR_W"]) < 0.01 * total
