import pytest

from conftest import CLKINV, ISOBUF, NETLISTS
from utdrip import netlist
from utdrip.spice import Block, SpiceError
from utdrip.states import (DEVICE_FIELDS, OBSERVATIONS, Cellview, analyse, conducting,
                           enumerate_states, no_dc_path,
                           is_off, node_move, settings_of, unresolved_pins, zero_gmin)


@pytest.mark.parametrize("record, off", [
    ({"vgs": 0.0, "vds": 1.8, "vth": 0.78}, True),     # n-channel, gate low
    ({"vgs": -1.6, "vds": -1.6, "vth": 0.83}, True),   # n-channel, source and drain swapped
    ({"vgs": 1.8, "vds": 0.0, "vth": 0.78}, False),    # n-channel, gate high
    ({"vgs": -0.11, "vds": -0.11, "vth": 0.62}, True),  # p-channel
    ({"vgs": 1.95, "vds": 0.0, "vth": 0.62}, False),    # p-channel
])
def test_is_off(record, off):
    assert is_off(record) is off


def test_isobufsrc_states(config):
    subckt = netlist.parse(NETLISTS / f"{ISOBUF}.spice", ISOBUF)
    found = [(state.when, state.levels) for state in enumerate_states(subckt, config.cell(ISOBUF), 1.6)]
    assert found == [("!A&!SLEEP", {"X": 0}), ("!A&SLEEP", {"X": 0}),
                     ("A&!SLEEP", {"X": 1}), ("A&SLEEP", {"X": 0})]


# HAND-BUILT BLOCKS
@pytest.fixture(scope="module")
def view(config):
    subckt = netlist.parse(NETLISTS / f"{CLKINV}.spice", CLKINV)
    corner = config.corner("tt_025C_1v80")
    return Cellview(subckt, config.cell(CLKINV), corner, settings_of(config))


def blocks(view, y, gidl, state="s1", names=OBSERVATIONS):
    """Observations of A=1 (s1) or A=0 (s0) with Y at y volts; gidl gives the p-channel GIDL by name."""
    vdd = view.corner.vdd
    on, off = (vdd, 0.0) if state == "s1" else (0.0, vdd)
    records = {"X0": {"id": 2.3e-12, "vgs": on, "vth": 0.78},
               "X3": {"id": 2.3e-12, "vgs": on, "vth": 0.78}}
    for name, current in gidl.items():
        records[name] = {"id": 4.6e-15, "igidl": current, "vgs": -off, "vds": vdd, "vth": 0.84}
    well = sum(gidl.values())
    values = {"i(vkapwr)": -1.4e-14, "i(vvpwr)": 0.0, "i(vvpb)": -well, "i(vvnb)": 0.0,
              "i(vvgnd)": well + 1.4e-14, "v(y)": y - vdd}
    for device in view.subckt.devices:
        for field in DEVICE_FIELDS:
            values[f"{device.probe()}[{field}]"] = records[device.name].get(field, 0.0)
    return [Block(state, name, dict(values, **({"v(hold)": 0.0} if name.startswith("settle") else {})),
                  closed=True, gmin_stepped=name == "op_gmin") for name in names]


def analysed(view, fine, coarse, when="A"):
    states = [state for state in enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if state.when == when]
    rows, _ = analyse(fine, coarse, view, states)
    return rows[0]


def state_row(view, y, gidl):
    return analysed(view, blocks(view, y, gidl), blocks(view, y, gidl, names=["op"]))


GIDL = {"X1": 1.5e-12, "X2": 1.5e-12, "X4": 1.5e-12}


@pytest.mark.parametrize("y, status", [(0.17, "pass"), (0.19, "fail")])
def test_output_level(view, y, status):
    row = state_row(view, y, GIDL)
    assert row["status"] == status
    if status == "fail":
        assert row["accepted"] == 0 and "Y at 0.19 V, expected 0 V" in row["reason"]
    else:
        assert row["power_KAPWR_W"] == pytest.approx(1.8 * (1.4e-14 + 4.5e-12), rel=1e-6, abs=0)


@pytest.mark.parametrize("y, status", [(1.63, "pass"), (1.61, "fail")])
def test_output_level_high(view, y, status):
    fine = blocks(view, y, GIDL, state="s0")
    row = analysed(view, fine, blocks(view, y, GIDL, state="s0", names=["op"]), when="!A")
    assert row["status"] == status
    if status == "fail":
        assert "Y at 1.61 V, expected 1.8 V" in row["reason"]


@pytest.mark.parametrize("gidl, greatest", [
    ({"X1": 1.5e-12, "X2": 1.4e-12, "X4": 1.3e-12}, "X1"),
    ({"X1": 1.3e-12, "X2": 1.4e-12, "X4": 1.5e-12}, "X4"),
])
def test_leaking_device(view, gidl, greatest):
    row = state_row(view, 0.0, gidl)
    assert row["status"] == "pass"
    assert row["leaking_device"] == greatest  # the on n-channel pair leaks more but is not off
    assert row["leaking_current_A"] == pytest.approx(4.6e-15 + gidl[greatest], rel=1e-6, abs=0)


def test_all_five_observations_accepted(view):
    assert state_row(view, 0.0, GIDL)["accepted"] == 5


@pytest.mark.parametrize("hold", [0.0625, None])
def test_settle_read_before_the_end_of_the_release(view, hold):
    fine = blocks(view, 0.0, GIDL)
    for block in fine:
        if block.observation == "settle_low":
            if hold is None:
                del block.values["v(hold)"]
            else:
                block.values["v(hold)"] = hold
    states = [state for state in enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if state.when == "A"]
    rows, observation_rows = analyse(fine, blocks(view, 0.0, GIDL, names=["op"]), view, states)
    rejected, = [row for row in observation_rows if row["observation"] == "settle_low"]
    assert not rejected["accepted"] and "not the end of the release" in rejected["reason"]
    assert rows[0]["accepted"] == 4


@pytest.mark.parametrize("y, kept", [(0.17, True), (0.19, False)])
def test_reading_judged_as_an_observation(view, y, kept):
    state, = [state for state in enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if state.when == "A"]
    booked, reason = view.judge(state, blocks(view, y, GIDL, names=["op"])[0].values)
    if kept:
        assert reason == ""
        assert booked.power["KAPWR"] == pytest.approx(1.8 * (1.4e-14 + 4.5e-12), rel=1e-6, abs=0)
    else:
        assert booked is None and "Y at 0.19 V, expected 0 V" in reason


def test_op_gmin_without_gmin_stepping_is_rejected(view):
    fine = blocks(view, 0.0, GIDL)
    for block in fine:
        block.gmin_stepped = False
    states = [state for state in enumerate_states(view.subckt, view.cell, view.corner.vdd)
              if state.when == "A"]
    rows, observation_rows = analyse(fine, blocks(view, 0.0, GIDL, names=["op"]), view, states)
    rejected, = [row for row in observation_rows if row["observation"] == "op_gmin"]
    assert not rejected["accepted"] and rejected["reason"] == "no gmin stepping in the log"
    assert rows[0]["status"] == "pass" and rows[0]["accepted"] == 4


# LOG BLOCKS
def test_missing_observation_fails(view):
    fine = blocks(view, 0.0, GIDL)[1:]
    with pytest.raises(SpiceError, match="A=1 op: not in the log"):
        analysed(view, fine, blocks(view, 0.0, GIDL, names=["op"]))


def test_cut_observation_fails(view):
    fine = blocks(view, 0.0, GIDL)
    fine[2].closed, fine[2].damage = False, "block not closed"
    with pytest.raises(SpiceError, match="op_src: block not closed"):
        analysed(view, fine, blocks(view, 0.0, GIDL, names=["op"]))


def test_observation_twice_fails(view):
    fine = blocks(view, 0.0, GIDL)
    with pytest.raises(SpiceError, match="twice"):
        analysed(view, fine + fine[:1], blocks(view, 0.0, GIDL, names=["op"]))


# RESOLUTION AT TEN TIMES GMIN
def test_resolution_block_missing_fails(view):
    with pytest.raises(SpiceError, match="ten times gmin op: not in the log"):
        analysed(view, blocks(view, 0.0, GIDL), [])


def test_resolution_not_converged_leaves_every_share_unresolved(view):
    coarse = blocks(view, 0.0, GIDL, names=["op"])
    coarse[0].failures.append("Warning: gmin stepping failed")
    row = analysed(view, blocks(view, 0.0, GIDL), coarse)
    assert row["status"] == "pass"
    assert row["total_W"] == pytest.approx(1.8 * (1.4e-14 + 4.5e-12), rel=1e-9, abs=0)
    assert row["unresolved"] == "VPWR KAPWR"
    assert row["resolution_failed"].endswith("ten times gmin: Warning: gmin stepping failed")
    assert not any(value != "" for key, value in row.items() if key.startswith("zero_gmin"))
    assert row["node_move_V"] == ""


@pytest.mark.parametrize("kapwr, status", [(-1e-30, "fail"), (1e-30, "pass"), (0.0, "pass")])
def test_signed_roundoff_with_no_resolution_run_fails(view, kapwr, status):
    quiet = {"X1": 0.0, "X2": 0.0, "X4": 0.0}
    fine = blocks(view, 0.0, quiet)
    for block in fine:
        block.values["i(vkapwr)"] = -kapwr
    coarse = blocks(view, 0.0, quiet, names=["op"])
    coarse[0].failures.append("Warning: source stepping failed")
    row = analysed(view, fine, coarse)
    assert row["status"] == status
    assert row["resolution_failed"].endswith("source stepping failed")
    if status == "fail":
        assert "no share under the resolve floor can be shown to have no DC path" in row["reason"]
        assert "KAPWR reads -1.8e-30 W" in row["reason"]
    else:
        assert row["no_dc_path"] == "" and row["unresolved"] == "VPWR KAPWR"


def test_resolution_failure_stays_with_its_state(view):
    states = enumerate_states(view.subckt, view.cell, view.corner.vdd)
    fine = blocks(view, 0.0, GIDL) + blocks(view, 1.8, GIDL, state="s0")
    coarse = blocks(view, 0.0, GIDL, names=["op"]) + blocks(view, 1.8, GIDL, state="s0",
                                                             names=["op"])
    coarse[0].failures.append("Warning: source stepping failed")
    rows = {row["state"]: row for row in analyse(fine, coarse, view, states)[0]}
    assert rows["A=1"]["resolution_failed"] and rows["A=1"]["unresolved"] == "VPWR KAPWR"
    assert rows["A=0"]["resolution_failed"] == ""
    assert rows["A=0"]["status"] == "pass"


def test_resolution_read_from_its_run(view):
    coarse = blocks(view, 0.0, {"X1": 1.5e-12, "X2": 1.5e-12, "X4": 2.0e-12}, names=["op"])
    row = analysed(view, blocks(view, 0.0, GIDL), coarse)
    assert row["unresolved"] == "KAPWR"
    assert row["node_move_V"] == 0.0
    fine = 1.8 * (1.4e-14 + 4.5e-12)
    assert row["zero_gmin_KAPWR_W"] == pytest.approx(fine - 1.8 * 0.5e-12 / 9, rel=1e-6, abs=0)


@pytest.mark.parametrize("coarse, moved", [(1.049, False), (1.051, True), (0.951, False), (0.949, True)])
def test_unresolved_against_five_percent(config, coarse, moved):
    floor = settings_of(config)["resolve_floor_W"]
    found = unresolved_pins({"VPWR": 2e-12, "KAPWR": 3e-15},
                            {"VPWR": 2e-12 * coarse, "KAPWR": 3e-15}, floor)
    assert found == (["VPWR"] if moved else [])


@pytest.mark.parametrize("delta, moved", [(0.99e-20, False), (1.01e-20, True)])
def test_unresolved_against_floor(config, delta, moved):
    floor = settings_of(config)["resolve_floor_W"]
    assert floor == 1e-20
    for sign in (1, -1):
        found = unresolved_pins({"KAPWR": 1e-19}, {"KAPWR": 1e-19 + sign * delta}, floor)
        assert found == (["KAPWR"] if moved else [])


# ZERO-GMIN FIGURE
def test_zero_gmin_by_hand():
    # clkinvkapwr_2 with A low at ss: two drain junctions at 1.6 V and two subthreshold currents
    gmin, volts, channel = 1e-18, 1.6, 2 * 1.83e-19
    fine = volts * (channel + 2 * gmin * volts)
    coarse = volts * (channel + 2 * 10 * gmin * volts)
    found = zero_gmin({"KAPWR": fine, "VPWR": 0.0}, {"KAPWR": coarse, "VPWR": 0.0}, 0.0, ["KAPWR"])
    assert found == {"KAPWR": pytest.approx(volts * channel, rel=1e-12, abs=0)}
    swapped = zero_gmin({"KAPWR": coarse}, {"KAPWR": fine}, 0.0, ["KAPWR"])
    assert swapped["KAPWR"] > 10 * found["KAPWR"]


@pytest.mark.parametrize("move, given", [(0.99e-3, True), (1.01e-3, False)])
def test_zero_gmin_needs_still_nodes(move, given):
    nodes = {"Y": -0.1, "pass": 1.279 - 1.6}
    moved = node_move(nodes, {"Y": -0.1, "pass": nodes["pass"] - move})
    assert moved == pytest.approx(move, rel=1e-6, abs=0)
    found = zero_gmin({"VPWR": 9.70e-18}, {"VPWR": 7.58e-17}, moved, ["VPWR"])
    assert (found != {}) is given


def test_node_lists_must_match():
    with pytest.raises(ValueError, match="free nodes differ"):
        node_move({"Y": 0.0, "a": 0.0}, {"Y": 0.0})


def test_resolution_deck_saves_every_probe_in_short_lines(simulator):
    # one save line of 1,071 names made ngspice refuse it and lose every device probe
    from utdrip import states
    corner = simulator.corner("ss_n40C_1v60")
    entries = [netlist.prepare(simulator, corner.name, cell.name, NETLISTS)[1:]
               for cell in simulator.cells]
    deck = states.build_deck(simulator, corner, entries, 10 * corner.gmin,
                             states.tolerances_of(simulator), resolve_only=True)
    saves = [line.split()[1:] for line in deck.splitlines() if line.startswith("save ")]
    probes = [name for line in saves for name in line if name.startswith("@")]
    assert saves[0] == ["all"] and all(len(line) <= 100 for line in saves)
    assert len(probes) == len(set(probes)) > 1000
    assert all(f"{probe}[isub]" in probes
               for probe in {name.rsplit("[", 1)[0] for name in probes})


# ONE CELL MEASURED AGAIN
def merged_rows(path):
    import csv
    with open(path, newline="") as handle:
        return [(row["cell"], row["state"], row["total_W"]) for row in csv.DictReader(handle)]


def test_one_cell_rerun_keeps_the_other_cells(tmp_path):
    from utdrip.records import STATE_COLUMNS
    from utdrip.states import write_merged, write_table
    order = ["cell_a", "cell_b", "cell_c"]
    path = tmp_path / "ss.csv"

    def row(cell, state, total):
        return dict.fromkeys(STATE_COLUMNS, "") | {"cell": cell, "state": state, "total_W": total}
    write_table(path, [row("cell_a", "A=0", 1e-12), row("cell_b", "A=0", 2e-12),
                       row("cell_b", "A=1", 3e-12), row("cell_c", "A=0", 4e-12)], STATE_COLUMNS)
    write_merged(path, [row("cell_b", "A=0", 5e-12), row("cell_b", "A=1", 6e-12)],
                 STATE_COLUMNS, ["cell_b"], order)
    assert merged_rows(path) == [("cell_a", "A=0", "1e-12"), ("cell_b", "A=0", "5e-12"),
                                 ("cell_b", "A=1", "6e-12"), ("cell_c", "A=0", "4e-12")]
    # a whole run writes only what it measured
    write_merged(path, [row("cell_c", "A=0", 7e-12)], STATE_COLUMNS, order, order)
    assert merged_rows(path) == [("cell_c", "A=0", "7e-12")]


def test_one_cell_rerun_over_a_garbled_table_fails(tmp_path):
    from utdrip.records import STATE_COLUMNS
    from utdrip.states import write_merged, write_table
    path = tmp_path / "ss.csv"
    path.write_text("cell,state\ncell_a,A=0\n")
    with pytest.raises(ValueError, match="has columns"):
        write_merged(path, [], STATE_COLUMNS, ["cell_b"], ["cell_a", "cell_b"])
    write_table(path, [dict.fromkeys(STATE_COLUMNS, "") | {"cell": "cell_gone", "state": "A=0"}],
                STATE_COLUMNS)
    with pytest.raises(ValueError, match="not configured"):
        write_merged(path, [], STATE_COLUMNS, ["cell_b"], ["cell_a", "cell_b"])


# SESSIONS
def test_each_cell_has_its_own_resolution_session(monkeypatch, tmp_path):
    # one session of every cell solved them all at each point, a cost square in the cells
    from test_sample import Inline
    from utdrip import states
    from utdrip.config import CONFIG, load
    calls = []

    def simulate(config_path, corner, cells, run_root, gmin, tolerances, netlists, resolve_only,
                 *rest):
        calls.append((corner, cells, resolve_only, gmin))
        return [], 0.0

    monkeypatch.setattr(states, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(states, "simulate", simulate)
    monkeypatch.setattr(states, "measure", lambda *args, **keywords: ([], []))
    config = load(CONFIG)
    cells = [cell.name for cell in config.cells[:3]]
    states.run_corners(CONFIG, ["ss_n40C_1v60"], cells, 1, tmp_path, merge=False)
    resolved = [(corner, name, gmin) for corner, name, resolve_only, gmin in calls if resolve_only]
    assert sorted(resolved) == sorted(("ss_n40C_1v60", name, 1e-17) for name in cells)
    assert sorted(name for _, name, resolve_only, _ in calls if not resolve_only) == sorted(cells)


# NO DC PATH
@pytest.mark.parametrize("fine, coarse, closed", [
    (0.99e-20, -0.99e-20, True), (-0.99e-20, 0.99e-20, True), (1.01e-20, 0.0, False),
    (0.0, -1.01e-20, False), (0.0, 0.0, True)])
def test_no_dc_path_below_the_floor_at_both_gmin(config, fine, coarse, closed):
    floor = settings_of(config)["resolve_floor_W"]
    found = no_dc_path({"KAPWR": fine, "VPWR": 2e-12}, {"KAPWR": coarse, "VPWR": 2e-12}, floor)
    assert found == (["KAPWR"] if closed else [])


def test_cell_with_no_free_node_has_no_node_move():
    assert node_move({}, {}) is None
    # no node can move, so a zero-gmin figure stands
    assert zero_gmin({"KAPWR": 2e-18}, {"KAPWR": 1.1e-17}, None, ["KAPWR"]) == {
        "KAPWR": pytest.approx(1e-18, rel=1e-12, abs=0)}


def decap_subckt():
    return netlist.Subcircuit("made_up_decap", ["KAPWR", "VGND", "VNB", "VPB", "VPWR"], [
        netlist.Device("X0", "KAPWR", "VGND", "KAPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt",
                       0.87, 0.59),
        netlist.Device("X1", "VGND", "KAPWR", "VGND", "VNB", "sky130_fd_pr__nfet_01v8",
                       0.55, 0.59)])


def test_cell_with_no_input_has_one_state(config):
    cell = config.cell("sky130_fd_sc_hd__lpflow_decapkapwr_3")
    state, = enumerate_states(decap_subckt(), cell, 1.8)
    assert (state.label, state.when, state.values, state.alters) == ("always", "1", {}, [])


@pytest.mark.parametrize("order", [1, -1])
def test_conducting_device_has_the_largest_vds_in_both_orders(order):
    # the bleeder's chain with SHORT high: no device off, the inner nodes at 0.07 to 0.38 V
    chain = netlist.Subcircuit("made_up_chain", ["SHORT", "VGND", "VNB", "VPWR"], [
        netlist.Device(f"X{index}", drain, "SHORT", source, "VNB",
                       "sky130_fd_pr__special_nfet_01v8", 0.36, 0.15)
        for index, (drain, source) in enumerate([("VPWR", "n3"), ("n3", "n2"), ("n2", "n1"),
                                                  ("n1", "VGND")])][::order])
    vds = {"X0": 1.42, "X1": 0.2, "X2": 0.1, "X3": 0.07}
    devices = {name: {"vds": value, "id": 5e-5, "ibd": 0.0, "ibs": 0.0, "igidl": 0.0,
                      "igisl": 0.0} for name, value in vds.items()}
    view = type("View", (), {"subckt": chain, "stacks": netlist.stacks(chain, [])})()
    device, stack = conducting(view, devices)
    assert device.name == "X0"
    assert stack == "N:VGND>VPWR>n1>n2>n3"


def test_a_table_of_cells_with_no_input_reads_its_when_as_text(tmp_path):
    from utdrip.records import STATE_COLUMNS, read_states, states_path
    from utdrip.states import write_table
    row = {"corner": "tt_025C_1v80", "cell": "made_up_decap", "state": "always", "when": "1",
           "status": "pass"}
    write_table(states_path("tt_025C_1v80", tmp_path), [row], STATE_COLUMNS)
    table = read_states("tt_025C_1v80", tmp_path)
    assert list(table["when"]) == ["1"] and list(table["state"]) == ["always"]


def test_heaviest_cells_first(config):
    from utdrip.states import heaviest_first
    found = [cell.short for cell in heaviest_first(config.cells)]
    assert found[0] == "lpflow_inputisolatch_1"
    assert found.index("lpflow_isobufsrc_16") < found.index("lpflow_isobufsrc_8") \
        < found.index("lpflow_isobufsrc_1")
    assert sorted(found) == sorted(cell.short for cell in config.cells)
