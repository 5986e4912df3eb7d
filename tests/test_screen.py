import pytest

from utdrip.screen import ScreenError, screen

NAMES = ("op", "op_gmin", "op_src", "settle_low", "settle_high")


@pytest.fixture
def limits(config):
    return config.screen["range_pct"], config.screen["floor_A"], config.screen["min_accepted"]


def observations(last, pin="VPB", value=4.5e-12):
    found = {name: {pin: value} for name in NAMES}
    found["settle_high"] = {pin: last}
    return found


@pytest.mark.parametrize("factor, kept", [(1.0199, 5), (1.0201, 4)])
def test_range(limits, factor, kept):
    assert limits[0] == 2.0
    result = screen(observations(4.5e-12 * factor), *limits)
    assert len(result.kept) == kept and result.passed
    assert result.values["VPB"] == 4.5e-12


@pytest.mark.parametrize("last, kept", [(0.99e-21, 5), (1.01e-21, 4)])
def test_floor_on_quiet_pin(limits, last, kept):
    assert limits[1] == 1e-21
    result = screen(observations(last, pin="VPWR", value=0.0), *limits)
    assert len(result.kept) == kept


def test_three_pass_two_fail(limits):
    three = {name: {"VPB": 1e-12} for name in NAMES[:3]}
    assert screen(three, *limits).passed
    two = {name: {"VPB": 1e-12} for name in NAMES[:2]}
    result = screen(two, *limits)
    assert not result.passed and "3 needed" in result.reason


def test_order_does_not_matter(limits):
    values = (1.00e-12, 1.01e-12, 0.99e-12, 1.50e-12, 0.50e-12)
    forward = {name: {"VPB": value} for name, value in zip(NAMES, values)}
    backward = dict(reversed(list(forward.items())))
    first, second = screen(forward, *limits), screen(backward, *limits)
    assert sorted(first.kept) == sorted(second.kept) == ["op", "op_gmin", "op_src"]
    assert first.values == second.values == {"VPB": 1.00e-12}


def test_pins_differ(limits):
    found = observations(4.5e-12)
    found["op_src"] = {"VPWR": 4.5e-12}
    with pytest.raises(ScreenError, match="op_src"):
        screen(found, *limits)
