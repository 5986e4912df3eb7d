import math

import pytest

from utdrip.compare import disagreement
from utdrip.compare.disagreement import (StudyError, booking_match, crossing, rail_shares,
                                         read_steps, value_at)

BOLTZMANN_EV = 8.617333262e-5


def arrhenius(celsius, energy_eV=0.6, prefactor_W=1e-3):
    return prefactor_W * math.exp(-energy_eV / (BOLTZMANN_EV * (celsius + 273.15)))


def sweep(temperatures, lost=()):
    return [(celsius, None if celsius in lost else arrhenius(celsius),
             "stored level lost" if celsius in lost else "") for celsius in temperatures]


# CROSSING TEMPERATURE
def test_crossing_on_a_two_point_arrhenius_curve_by_hand():
    # ln P is straight in 1/T, so the crossing of a value taken at 76.85 C (350 K) between
    # steps at 26.85 C (300 K) and 126.85 C (400 K) is exactly 350 K
    steps = sweep([26.85, 126.85])
    found = crossing(steps, arrhenius(76.85), near=25.0)
    assert found.celsius == pytest.approx(76.85, abs=1e-9)
    assert found.count == 1 and found.reason == ""
    # by hand: 1/T = 1/300 K - k ln(P / P(300 K)) / Ea
    hand = 1 / (1 / 300.0 - BOLTZMANN_EV * math.log(arrhenius(76.85) / arrhenius(26.85)) / 0.6)
    assert hand == pytest.approx(350.0, rel=1e-12)
    assert found.celsius + 273.15 == pytest.approx(hand, rel=1e-12)


def test_value_between_steps_is_read_on_the_arrhenius_line():
    steps = sweep([-40.0, -35.0, 100.0])
    assert value_at(steps, 60.0) == pytest.approx(arrhenius(60.0), rel=1e-12, abs=0)
    assert value_at(steps, -35.0) == steps[1][1]
    with pytest.raises(StudyError, match="outside"):
        value_at(steps, 110.0)


def test_crossing_meets_nowhere_is_said():
    steps = sweep([-40.0, 0.0, 175.0])
    above = crossing(steps, arrhenius(-60.0), near=25.0)
    below = crossing(steps, arrhenius(200.0), near=25.0)
    assert above.celsius is None and "stays above" in above.reason
    assert below.celsius is None and "stays below" in below.reason


def test_missing_sweep_point_fails_the_state_by_name():
    steps = sweep([-40.0, -35.0, 0.0, 175.0], lost=[-35.0])
    found = crossing(steps, arrhenius(100.0), near=25.0)
    assert found.celsius is None
    assert found.reason == "no accepted step at -35 C (stored level lost)"


@pytest.mark.parametrize("near, expected", [(0.0, 10.0), (100.0, 90.0)])
def test_of_two_crossings_the_nearest_is_taken(near, expected):
    # a made-up sweep that rises, falls and rises through 2 W
    steps = [(0.0, 1.0, ""), (20.0, 3.0, ""), (80.0, 3.0, ""), (100.0, 1.0, "")]
    found = crossing(steps, 2.0, near)
    assert found.count == 2 and "2 crossings" in found.reason
    assert abs(found.celsius - expected) < 10.0


# BOOKING
@pytest.mark.parametrize("share, matched", [(1.0999e-12, True), (1.1001e-12, False),
                                            (0.9001e-12, True), (0.8999e-12, False)])
def test_rail_match_within_ten_percent(share, matched):
    shares = {"VPWR": 5e-12, "KAPWR": share}
    assert booking_match(6e-12, shares, 1e-12) == (["KAPWR"] if matched else [])


def test_rail_match_needs_the_total_to_miss():
    assert booking_match(1.05e-12, {"VPWR": 1.05e-12}, 1e-12) == []


def test_vpb_share_at_vdd():
    row = {"power_VPWR_W": 2e-12, "power_KAPWR_W": None, "power_LOWLVPWR_W": None,
           "current_VPB_A": 1e-12}
    assert rail_shares(row, 1.6) == {"VPWR": 2e-12, "VPB": pytest.approx(1.6e-12, rel=1e-12, abs=0)}


# SWEEP FILE
HEADER = "process,cell,state,temperature_C,status,reason,reached,start,total_W\n"


@pytest.mark.parametrize("text, message", [
    ("process,cell\n", "columns missing"),
    (HEADER, "holds no step"),
    (HEADER + "tt,c,A=0,25,pass,,44,sweep,abc\n", "not a sweep step"),
    (HEADER + "tt,c,A=0,25,pass,,44,sweep,-1e-12\n", "not a sweep step"),
    (HEADER + "tt,c,A=0,110,pass,,44,sweep,-2.744e-31\n", "not a sweep step"),
    (HEADER + "tt,c,A=0,25,maybe,,44,sweep,\n", "not a sweep step"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "steps.csv"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        read_steps(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(StudyError, match="make temperature"):
        read_steps(tmp_path / "steps.csv")


def test_sweep_file_read_cold_first(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text(HEADER + "tt,c,A=0,30,pass,,44,sweep,2e-12\n"
                             "tt,c,A=0,25,reject,level lost,44,sweep,\n")
    assert read_steps(path) == {("tt", "c", "A=0"): [(25.0, None, "level lost"),
                                                     (30.0, 2e-12, "")]}


def test_process_of_a_corner(config):
    corner = config.corner("ff_150C_1v95")
    assert disagreement.process_of(config, corner, ["ff_100C_1v95", "tt_025C_1v80"]).name == \
        "ff_100C_1v95"
    assert disagreement.process_of(config, corner, ["tt_025C_1v80"]) is None


@pytest.mark.parametrize("name, swept", [
    ("tt_100C_1v80", True), ("ss_100C_1v60", True), ("ff_n40C_1v95", True),
    ("ss_n40C_1v28", False), ("ss_100C_1v40", False), ("ff_n40C_1v56", False),
    ("ff_100C_1v65", False),
])
def test_crossing_read_where_a_sweep_shares_process_and_supply(config, name, swept):
    processes = ["ff_100C_1v95", "ss_n40C_1v60", "tt_025C_1v80"]
    corner = config.corner(name)
    assert (disagreement.process_of(config, corner, processes) is not None) == swept
    if not swept:
        lines, summary = disagreement.temperature_part(config, corner, None, {}, processes)
        assert summary["no_sweep"] and summary["states"] == 0
        assert f"No temperature sweep runs at {corner.models} and {corner.vdd:g} V" in lines[2]


# THE SECTION
def test_section_on_a_made_up_corner(config):
    from utdrip.compare.grade import Grade
    from utdrip.liberty.kit import KitCell, LeakageGroup

    corner = config.corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
    whens = ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    labels_ = ["A=0 SLEEP=0", "A=0 SLEEP=1", "A=1 SLEEP=0", "A=1 SLEEP=1"]
    measured = [11.0e-12, 0.4e-12, 4.3e-12, 1.6e-12]
    # the shipped groups carry the figures of the other level of A, at twice the size, and the
    # last state's VPWR share alone equals its shipped value
    shipped = [2 * measured[2], 2 * measured[3], 2 * measured[0], 2 * measured[1]]
    rows = []
    for label, when, total, value in zip(labels_, whens, measured, shipped):
        rows.append({"cell": cell, "state": label, "when": when, "total_W": total,
                     "shipped_W": value, "digit": 5, "power_VPWR_W": total,
                     "power_KAPWR_W": None, "power_LOWLVPWR_W": None, "current_VPB_A": None,
                     "error_pct": 100.0 * (total - value) / value})
    rows[3]["power_VPWR_W"] = shipped[3]
    grade = Grade(corner.name, None, rows, 60.0, 50.0, False, {}, {}, {})
    kit = {cell: KitCell(cell, [LeakageGroup(when, value) for when, value in zip(whens, shipped)],
                         1e-12)}
    steps = {("tt_025C_1v80", cell, label): [(celsius, total * 2 ** ((celsius - 25.0) / 10.0), "")
                                             for celsius in (-40.0, 25.0, 100.0, 175.0)]
             for label, total in zip(labels_, measured)}

    lines, summary = disagreement.section(config, corner, grade, kit, steps, ["tt_025C_1v80"], 0.05)
    text = "\n".join(lines)
    assert "### Temperature" in text and "### State labels" in text and "### Booking" in text
    assert summary["labels"]["reported"] == [(cell, "A inverted")]
    assert summary["temperature"]["met"] == 4
    assert summary["booking"]["matches"] == 1
    assert "| lpflow_isobufsrc_4 | A=1 SLEEP=1 |" in text.split("### Booking")[1]


# A STATE WITH NO DC PATH
def test_steps_of_zero_are_read(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text(HEADER + "tt,decap,always,25,pass,,44,sweep,0\n"
                             "tt,decap,always,30,pass,,44,sweep,0\n")
    steps = read_steps(path)[("tt", "decap", "always")]
    assert steps == [(25.0, 0.0, ""), (30.0, 0.0, "")]
    assert crossing(steps, 3.24e-12, near=25.0).reason == "a step of 0 W: no DC path in the models"
    assert value_at(steps, 27.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_zero_beside_a_positive_step_has_no_value(order):
    steps = [(25.0, 0.0, ""), (30.0, 2e-12, "")]
    figures = [w for _, w, _ in steps][::order]
    steps = [(25.0, figures[0], ""), (30.0, figures[1], "")]
    with pytest.raises(StudyError, match="0 W beside a positive one"):
        value_at(steps, 27.0)
