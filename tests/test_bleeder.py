import pytest

from utdrip import screen
from utdrip.proof import reference
from utdrip.proof.bounds import Check, allowed
from utdrip.states import settings_of, unresolved_pins

# bleeder_1 with SHORT high at tt: 94.63 uW from VPWR, 52.57 uA through the chain. Every limit
# must scale with the figure at this level, 1e8 times the leakage of the other cells.
TOTAL_W = 9.4627e-5
CURRENT_A = 5.2571e-5


@pytest.mark.parametrize("spread_pct, kept", [(1.99, 5), (2.01, 3)])
def test_screen_at_the_bleeder_level(config, spread_pct, kept):
    settings = config.screen
    observations = {name: {"VPWR": CURRENT_A} for name in ("op", "op_gmin", "op_src")}
    observations |= {name: {"VPWR": CURRENT_A * (1 + sign * spread_pct / 100)}
                     for name, sign in (("settle_low", -1), ("settle_high", 1))}
    found = screen.screen(observations, settings["range_pct"], settings["floor_A"],
                          settings["min_accepted"])
    assert found.passed and len(found.kept) == kept


@pytest.mark.parametrize("move, unresolved", [(0.049, False), (0.051, True)])
def test_resolution_at_the_bleeder_level(config, move, unresolved):
    floor = settings_of(config)["resolve_floor_W"]
    for sign in (1, -1):
        found = unresolved_pins({"VPWR": TOTAL_W}, {"VPWR": TOTAL_W * (1 + sign * move)}, floor)
        assert found == (["VPWR"] if unresolved else [])


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False)])
def test_proof_bound_at_the_bleeder_level(config, error, passed):
    limits = config.proof
    bound = allowed(TOTAL_W, limits["instance_pct"], limits["instance_floor_W"])
    assert bound == pytest.approx(0.05 * TOTAL_W, rel=1e-12, abs=0)
    for sign in (1, -1):
        check = Check("tt_025C_1v80", "v1", "bleeder_1", "SHORT=1", "total",
                      TOTAL_W * (1 + sign * error), TOTAL_W, bound)
        assert check.passed is passed


@pytest.mark.parametrize("gap_pct, passed", [(0.49, True), (0.51, False)])
def test_reference_sides_at_the_bleeder_level(config, gap_pct, passed):
    from test_reference import SETTINGS, VDD, block_of
    values = {"SHORT": 1}
    for sign in (1, -1):
        found, (block, supply) = block_of(config, "sky130_fd_sc_hd__lpflow_bleeder_1", values,
                                          ground=CURRENT_A, well=0.0)
        supply.values["i(vvpwr)"] *= 1 + sign * gap_pct / 100
        reading = reference.read(block, supply, found, values, VDD, SETTINGS)
        assert reading.total == pytest.approx(VDD * CURRENT_A, rel=1e-12, abs=0)
        assert reading.passed is passed, reading.reason
