import multiprocessing

import pytest

from conftest import FIXTURES
from utdrip.spice import SpiceError, claim, parse_blocks, run

CLEAN = (FIXTURES / "clean_op.log").read_text()
END = "UTDRIP END s1 op"


def only_block(text):
    blocks = parse_blocks(text)
    assert len(blocks) == 1
    return blocks[0]


def test_failed_stepping_is_rejected():
    block = only_block((FIXTURES / "gmin_fail.log").read_text())
    assert "i(vvpb)" in block.values  # ngspice still printed its currents
    assert block.closed and not block.converged and not block.damage
    assert any("gmin stepping failed" in failure for failure in block.failures)
    assert any("source stepping failed" in failure for failure in block.failures)


DYNAMIC_FAILED = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
TRUE_FAILED = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"


@pytest.mark.parametrize("chain, converged", [
    # hdll isobufsrc_1 A=0 SLEEP=1 at ss_n40C_1v44 and ten times gmin
    (DYNAMIC_FAILED + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", True),
    (DYNAMIC_FAILED + TRUE_FAILED + "Note: Starting source stepping\nNote: Source stepping completed\n", True),
    (DYNAMIC_FAILED, False),
    (DYNAMIC_FAILED + TRUE_FAILED, False),
    (DYNAMIC_FAILED + TRUE_FAILED + "Warning: source stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    (DYNAMIC_FAILED + "Note: Transient op started\nNote: Transient op finished successfully\n"
     "Note: True gmin stepping completed\n", False),
])
def test_failed_link_forgiven_only_by_its_chain_completing(chain, converged):
    block = only_block(CLEAN.replace(END, chain + END))
    assert block.converged is converged
    assert converged or "Warning: Dynamic gmin stepping failed" in block.failures


def test_failed_link_of_a_block_left_open_stays():
    cut = CLEAN.replace(END, DYNAMIC_FAILED)
    block = only_block(cut)
    assert "Warning: Dynamic gmin stepping failed" in block.failures and block.damage


def test_clean_block_is_read():
    block = only_block(CLEAN)
    assert (block.state, block.observation) == ("s1", "op")
    assert block.converged and block.failures == []
    assert block.values["i(vvpb)"] == -1.02595623128e-12
    assert block.values["v(x)"] == -1.59999999981
    assert block.values["@m.x1.x9.msky130_fd_pr__pfet_01v8_hvt[igidl]"] == 2.564874459671e-13


def test_gmin_stepping_read():
    assert not only_block(CLEAN).gmin_stepped
    block = only_block(CLEAN.replace(END, "Note: Dynamic gmin stepping completed\n" + END))
    assert block.gmin_stepped and block.converged
    assert not only_block((FIXTURES / "gmin_fail.log").read_text()).gmin_stepped


def test_no_end_line():
    block = only_block(CLEAN.replace(END, ""))
    assert not block.converged and "block not closed" in block.failures
    assert block.damage == "block not closed"


def test_closed_under_another_name():
    block = only_block(CLEAN.replace(END, "UTDRIP END s2 op"))
    assert not block.converged and "block closed as s2 op" in block.failures
    assert block.damage == "block closed as s2 op"


@pytest.mark.parametrize("reading", ["nan", "-nan", "inf"])
def test_unreadable_value(reading):
    block = only_block(CLEAN.replace("-1.02595623128e-12", reading))
    assert not block.converged
    assert block.failures == [f"unreadable value: i(vvpb) = {reading}"]


# RUN FOLDERS
def hold(folder, held, done):
    with claim(folder):
        held.set()
        done.wait(30)


def test_two_jobs_one_folder(tmp_path):
    folder = tmp_path / "s1"
    context = multiprocessing.get_context("spawn")
    held, done = context.Event(), context.Event()
    other = context.Process(target=hold, args=(folder, held, done))
    other.start()
    try:
        assert held.wait(30)
        with pytest.raises(SpiceError, match="in use by another job"):
            run("* two jobs\n.end\n", folder, "deck")
    finally:
        done.set()
        other.join(30)
    assert not (folder / "deck.sp").exists()


def test_folder_free_again(tmp_path):
    with claim(tmp_path):
        pass
    with claim(tmp_path):
        pass


def test_last_point_of_a_sweep_is_read():
    text = CLEAN.replace("UTDRIP END s1 op", "v(hold)[16] = 0.000000000000e+00\nUTDRIP END s1 op")
    assert only_block(text).values["v(hold)"] == 0.0
