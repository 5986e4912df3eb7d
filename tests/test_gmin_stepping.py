import re

from conftest import ISOBUF, NETLISTS
from utdrip import netlist, spice, states

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SS = "ss_n40C_1v60"
STARTED = "Starting dynamic gmin stepping"
COMPLETED = "Dynamic gmin stepping completed"
BLOCK = re.compile(r"^UTDRIP BEGIN (\S+) (\S+)\n(.*?)^UTDRIP END", re.S | re.M)


def session(config, name, folder):
    """The states deck of one cell at ss as the states stage builds it, run through ngspice."""
    corner, cell, subckt, netlist_path = netlist.prepare(config, SS, name, NETLISTS)
    deck = states.build_deck(config, corner, [(cell, subckt, netlist_path)], corner.gmin,
                             states.tolerances_of(config))
    log = spice.run(deck, folder, "states")
    texts = {(match.group(1), match.group(2)): match.group(3) for match in BLOCK.finditer(log)}
    view = states.Cellview(subckt, cell, corner, states.settings_of(config))
    return texts, spice.index_blocks(spice.parse_blocks(log)), view


def test_op_gmin_steps_gmin(simulator, tmp_path):
    texts, blocks, view = session(simulator, ISOBUF, tmp_path)
    cell_states = states.enumerate_states(view.subckt, view.cell, view.corner.vdd)
    assert len(cell_states) == 4

    # the plain op converges without stepping, so the stepping below is forced
    for state in cell_states:
        assert STARTED not in texts[(state.index, "op")]
        text = texts[(state.index, "op_gmin")]
        assert STARTED in text and COMPLETED in text, f"{state.label}: no gmin stepping"
        block = blocks[(state.index, "op_gmin")]
        assert block.gmin_stepped and block.converged
        observation, _, reason = view.observe(block, state)
        assert observation is not None, f"{state.label}: {reason}"


def test_latch_release_is_not_gmin_stepped(simulator, tmp_path):
    # doc/method.md says that noopiter leaves a release unstepped, so a change here goes there
    texts, blocks, _ = session(simulator, LATCH, tmp_path)
    released = [key for key in texts if key[1] == "op_gmin"]
    assert len(released) == 6
    for key in released:
        assert "gmin stepping" not in texts[key]
        assert not blocks[key].gmin_stepped
