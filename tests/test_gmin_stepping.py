import re

import pytest

from conftest import ISOBUF, NETLISTS
from utdrip import netlist, screen, spice, states

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SS = "ss_n40C_1v60"
TT = "tt_025C_1v80"
STARTED = "Starting dynamic gmin stepping"
COMPLETED = "Dynamic gmin stepping completed"
BLOCK = re.compile(r"^UTDRIP BEGIN (\S+) (\S+)\n(.*?)^UTDRIP END", re.S | re.M)


def session(config, name, folder, corner_name=SS):
    """The states deck of one cell as the states stage builds it, run through ngspice."""
    corner, cell, subckt, netlist_path = netlist.prepare(config, corner_name, name, NETLISTS)
    deck = states.build_deck(config, corner, [(cell, subckt, netlist_path)], corner.gmin,
                             states.tolerances_of(config))
    log = spice.run(deck, folder, "states", exit_codes=(0, 1))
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


# FAIL BY COUNT
def test_failed_settle_stops_at_its_point(simulator, tmp_path):
    # The held-low settle of D=0 SLEEP_B=0 Q=1 at tt fails its release. With the transient op
    # on, that op "finished successfully" and the fallbacks ran again at each later point.
    texts, blocks, view = session(simulator, LATCH, tmp_path, TT)
    state, = [item for item in states.enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if item.label == "D=0 SLEEP_B=0 Q=1"]
    text = texts[(state.index, "settle_low")]
    assert not blocks[(state.index, "settle_low")].converged
    assert "Transient op" not in text
    assert text.count(STARTED) == 1
    assert "dc simulation(s) aborted" in text
    _, _, reason = view.observe(blocks[(state.index, "settle_low")], state)
    assert "stepping failed" in reason


# STEPPED LATCH OBSERVATIONS
@pytest.mark.xfail(strict=True, reason="listed miss: the latch's op_gmin and op_src are release "
                   "sweeps that print the values of its op (pending utdrip:states:"
                   "lpflow_inputisolatch_1/stepped)")
@pytest.mark.parametrize("name", ["op_gmin", "op_src"])
def test_unstepped_latch_observation_is_rejected(simulator, tmp_path, name):
    texts, blocks, view = session(simulator, LATCH, tmp_path)
    state = states.enumerate_states(view.subckt, view.cell, view.corner.vdd)[2]
    assert "stepping completed" not in texts[(state.index, name)]
    _, _, reason = view.observe(blocks[(state.index, name)], state)
    assert "stepping" in reason


@pytest.mark.xfail(strict=True, reason="listed miss: the screen counts copies of one unstepped "
                   "solution as separate observations (pending utdrip:states:"
                   "lpflow_inputisolatch_1/stepped)")
def test_three_copies_do_not_meet_the_screen():
    copy = {"VPWR": 7.352e-18, "VPB": 9.237e-13}
    observations = {"op": dict(copy), "op_gmin": dict(copy), "op_src": dict(copy)}
    found = screen.screen(observations, range_pct=2.0, floor=1e-21, min_accepted=3)
    assert not found.passed
