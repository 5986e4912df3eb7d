import ast
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, CLKINV, ISOBUF, NETLISTS
from utdrip import netlist, spice, states
from utdrip.proof import design, reference, report, states_booking
from utdrip.proof.bounds import Check, allowed

KAPWR16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
BUF16 = "sky130_fd_sc_hd__lpflow_clkbufkapwr_16"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CELLS = sorted(path.stem for path in NETLISTS.glob("*.spice"))
SETTINGS = {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-17, "itl1": 20000, "itl2": 2000,
            "hold_ohms": 1e3, "release_steps": 16, "output_pct": 10.0, "kcl_pct": 0.5,
            "kcl_floor_A": 5e-16, "alone_corner": "ss_n40C_1v60"}


def subckt(cell):
    return netlist.parse(NETLISTS / f"{cell}.spice", cell)


def member(config, cell):
    instance = design.Instance(config.cell(cell).short, cell, {})
    return reference.Member(instance, config.cell(cell), subckt(cell),
                            (NETLISTS / f"{cell}.spice").resolve())


# INDEPENDENCE
def test_reference_imports_nothing_from_the_states_run():
    tree = ast.parse(Path(reference.__file__).read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {node.module or ""} | {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
    assert not names & {"states", "booking", "screen", "records.states_path"}
    assert "utdrip.states" not in names


def test_settings_are_the_reference_own(config):
    assert reference.settings_of(config) == SETTINGS
    assert SETTINGS["abstol"] != config.solver["abstol"]


@pytest.mark.parametrize("change, message", [
    ({"gmin": 1e-18}, "exactly"), ({"abstol": None}, "exactly"), ({"alone_corner": None}, "exactly"),
    ({"alone_corner": "ss_n40C_1v61"}, "not a corner")])
def test_settings_garbled(config, change, message):
    broken = type(config)(**{**config.__dict__, "reference": {
        name: value for name, value in {**SETTINGS, **change}.items() if value is not None}})
    with pytest.raises(reference.ReferenceError, match=message):
        reference.settings_of(broken)


# SUPPLY OF EACH WELL DEVICE
@pytest.mark.parametrize("cell", CELLS)
def test_feeders_agree_with_the_netlist_walk(cell):
    found = subckt(cell)
    outputs = [port for port in found.ports if port in ("X", "Y", "Q")]
    expected = {device.name: netlist.feeding_supply(found, device, outputs)
                for device in found.devices if device.polarity == "p" and device.bulk == "VPB"}
    assert reference.feeders(found) == expected


def test_feeders_of_the_kapwr_cells():
    assert set(reference.feeders(subckt(CLKINV)).values()) == {"KAPWR"}
    assert set(reference.feeders(subckt(KAPWR16)).values()) == {"KAPWR", "VPWR"}


def pfet(name, drain, source, bulk="VPB"):
    return netlist.Device(name, drain, "A", source, bulk, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


@pytest.mark.parametrize("devices, message", [
    ([pfet("X0", "n1", "VPWR"), pfet("X1", "n1", "KAPWR")], r"\['KAPWR', 'VPWR'\]"),
    ([pfet("X0", "n1", "n2")], "none"),
])
def test_feeders_refuse_an_unbookable_device(devices, message):
    found = netlist.Subcircuit("made_up", ["A", "X", "VPWR", "KAPWR", "VGND", "VPB"], devices)
    with pytest.raises(reference.ReferenceError, match=message):
        reference.feeders(found)


def test_driver_of_the_stored_output():
    assert reference.driver_input(subckt(LATCH), "Q") == "a_476_47"
    stack = netlist.Subcircuit("made_up", ["A", "Q", "VGND"], [
        netlist.Device("X0", "Q", "A", "VGND", "VGND", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)])
    with pytest.raises(reference.ReferenceError, match="one inverter"):
        reference.driver_input(stack, "Q")


def test_bulk_current_by_hand():
    # reverse drain junction -2e-18 A and GIDL 3e-15 A in the n-channel sense: both drawn
    record = {"ibd": -2e-18, "ibs": -1e-19, "igidl": 3e-15, "igisl": 4e-16, "isub": 1e-20}
    assert reference.bulk_drawn(record) == pytest.approx(2.1e-18 + 3.4e-15 + 1e-20, rel=1e-12, abs=0)


# READING
VDD = 1.6


def block_of(config, cell, values, ground=1e-12, well=6e-13, bulk=None, output=None, **extra):
    """A converged block of a cell drawing everything from VPWR and VPB."""
    found = member(config, cell)
    feeders = reference.feeders(found.subckt)
    bulk = well if bulk is None else bulk
    printed = {f"i(v{port.lower()})": 0.0 for port in found.subckt.ports
               if port not in found.cell.functions}
    printed.update({"i(vvgnd)": ground, "i(vvpb)": -well, "i(vvpwr)": -(ground - well),
                    "v(release)": 0.0})
    share = bulk / len(feeders) if feeders else 0.0
    for name in feeders:
        device = {device.name: device for device in found.subckt.devices}[name]
        for field in reference.BULK_FIELDS:
            printed[f"{reference.probe(device)}[{field}]".lower()] = (-share if field == "ibd"
                                                                       else 0.0)
    levels = reference.expected_levels(found.cell, values)
    for pin, level in levels.items():
        printed[f"v({pin.lower()})"] = VDD * level if output is None else output
    nodes = {f"v({node.lower()})": volts for _, node, volts in reference.source_levels(found, values, VDD)}
    printed.update(nodes)
    printed.update(extra)
    # the second release has node 0 at the supply level
    shifted = dict(printed)
    shifted.update({name: printed[name] - VDD
                    for name in [f"v({pin.lower()})" for pin in levels] + list(nodes)})
    return found, (spice.Block("v0", "reference", printed, [], True),
                   spice.Block("v0", "supply", shifted, [], True))


def test_reading_by_hand(config):
    found, blocks = block_of(config, ISOBUF, {"A": 1, "SLEEP": 0})
    reading = reference.read(*blocks, found, {"A": 1, "SLEEP": 0}, VDD, SETTINGS)
    assert reading.passed, reading.reason
    assert reading.total == pytest.approx(VDD * 1e-12, rel=1e-12, abs=0)
    assert reading.power == {"VPWR": pytest.approx(VDD * 1e-12, rel=1e-12, abs=0)}


@pytest.mark.parametrize("well, bulk, passed", [
    (1e-12, 1e-12 * 1.00499, True), (1e-12, 1e-12 * 1.00501, False),
    (1e-12, 1e-12 * 0.99501, True), (1e-12, 1e-12 * 0.99499, False),
    (1e-16, 1e-16 + 4.99e-16, True), (1e-16, 1e-16 + 5.01e-16, False)])
def test_well_split_against_its_source(config, well, bulk, passed):
    found, blocks = block_of(config, ISOBUF, {"A": 1, "SLEEP": 0}, ground=2e-12, well=well,
                             bulk=bulk)
    reading = reference.read(*blocks, found, {"A": 1, "SLEEP": 0}, VDD, SETTINGS)
    assert reading.passed is passed
    assert passed or "bulk currents" in reading.reason


@pytest.mark.parametrize("ground, vpwr, passed", [
    (1e-12, 1e-12 * 1.00499, True), (1e-12, 1e-12 * 1.00501, False),
    (1e-18, 1e-18 + 4.99e-16, True), (1e-18, 1e-18 + 5.01e-16, False)])
def test_supply_side_against_ground_side(config, ground, vpwr, passed):
    found, (block, supply) = block_of(config, ISOBUF, {"A": 1, "SLEEP": 0}, ground=ground,
                                      well=0.0, bulk=0.0)
    supply.values["i(vvpwr)"] = -vpwr
    reading = reference.read(block, supply, found, {"A": 1, "SLEEP": 0}, VDD, SETTINGS)
    assert reading.passed is passed
    assert passed or "ground side" in reading.reason


@pytest.mark.parametrize("output, passed", [(VDD * 0.901, True), (VDD * 0.899, False)])
def test_output_level(config, output, passed):
    found, blocks = block_of(config, ISOBUF, {"A": 1, "SLEEP": 0}, output=output)
    reading = reference.read(*blocks, found, {"A": 1, "SLEEP": 0}, VDD, SETTINGS)
    assert reading.passed is passed
    assert passed or reading.reason.startswith("X at")


def test_stored_level_lost_fails(config):
    values = {"D": 0, "SLEEP_B": 0, "Q": 1}
    found, blocks = block_of(config, LATCH, values, output=0.0)
    reading = reference.read(*blocks, found, values, VDD, SETTINGS)
    assert not reading.passed and reading.reason == "Q at 0 V, expected 1.6 V"


@pytest.mark.parametrize("damage, message", [
    ("unconverged", "source stepping failed"), ("missing", "not printed: i(vvpwr)"),
    ("released", "not the end of the release"), ("stale", "of another solve: A at")])
@pytest.mark.parametrize("which", [0, 1])
def test_unreadable_block_fails(config, damage, message, which):
    # only a stored level is released, so the release's end is checked on the latch
    cell, values = ((LATCH, {"D": 0, "SLEEP_B": 0, "Q": 0}) if damage == "released"
                    else (ISOBUF, {"A": 0, "SLEEP": 0}))
    found, blocks = block_of(config, cell, values)
    block = blocks[which]
    if damage == "unconverged":
        block.failures.append("Warning: source stepping failed")
    elif damage == "missing":
        del block.values["i(vvpwr)"]
    elif damage == "stale":
        block.values = dict(blocks[1 - which].values)
    else:
        block.values["v(release)"] = 0.0625
    reading = reference.read(*blocks, found, values, VDD, SETTINGS)
    assert not reading.passed and message in reading.reason
    assert reading.reason.startswith("with node 0 at the supply") == (which == 1)


# ONE SESSION PER CELL
WALKED = [{"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 0}]


def session_log(config, walked, damage=None):
    """The log of a session of isobufsrc_4 that solves every walked state, the second
    damaged as named."""
    text = []
    for index, values in enumerate(walked):
        _, blocks = block_of(config, ISOBUF, values)
        for side, block in enumerate(blocks):
            lines = [f"{name} = {value:.12e}" for name, value in block.values.items()]
            if index == 1 and damage == "unconverged":
                # what ngspice-45 prints after an op that failed: nothing from an empty plot
                lines = ["Warning: source stepping failed", "op simulation(s) aborted",
                         "Warning from checkvalid: vector vvgnd#branch is not available or "
                         "has zero length."]
            elif index == 1 and damage == "stale":
                # the plot of the state before, as if this state's op never ran
                _, before = block_of(config, ISOBUF, walked[0])
                lines = [f"{name} = {value:.12e}" for name, value in before[side].values.items()]
            begin = [f"UTDRIP BEGIN {reference.tag(values)} {block.observation}"]
            end = [f"UTDRIP END {reference.tag(values)} {block.observation}"]
            if index == 1 and side == 1 and damage == "missing":
                begin, lines, end = [], [], []
            elif index == 1 and side == 1 and damage == "cut":
                end = []
            elif index == 1 and side == 1 and damage == "garbled":
                end = [f"UTDRIP END {reference.tag(walked[0])} {block.observation}"]
            text += begin + lines + end
    return "\n".join(text) + "\n"


def test_session_reads_every_state(config):
    found = member(config, ISOBUF)
    readings, rest = reference.read_session(session_log(config, WALKED), found, WALKED, VDD,
                                            SETTINGS)
    assert rest == []
    assert [reading.state for reading in readings.values()] == ["A=0 SLEEP=0", "A=0 SLEEP=1",
                                                               "A=1 SLEEP=0"]
    assert all(reading.passed for reading in readings.values())


@pytest.mark.parametrize("damage, message", [
    ("unconverged", "source stepping failed"),
    ("stale", "of another solve: SLEEP at 0 V, set to 1.6 V")])
def test_failed_state_fails_alone_in_the_log(config, damage, message):
    found = member(config, ISOBUF)
    readings, rest = reference.read_session(session_log(config, WALKED, damage), found, WALKED,
                                            VDD, SETTINGS)
    failed = readings.pop(reference.key(WALKED[1]))
    assert not failed.passed and failed.state == "A=0 SLEEP=1" and message in failed.reason
    assert all(reading.passed for reading in readings.values())
    # a solve that did not converge can change the solves after it, so the rest is solved anew
    assert rest == (WALKED[2:] if damage == "unconverged" else [])


@pytest.mark.parametrize("damage, message", [
    ("missing", "A=0 SLEEP=1 supply: not in the log"), ("cut", "block not closed"),
    ("garbled", "block closed as A=0\\+SLEEP=0 supply")])
def test_missing_or_garbled_block_fails_the_session(config, damage, message):
    with pytest.raises(spice.SpiceError, match=message):
        reference.read_session(session_log(config, WALKED, damage), member(config, ISOBUF),
                               WALKED, VDD, SETTINGS)


def test_state_that_does_not_converge_fails_by_name(simulator, tmp_path, monkeypatch):
    # A=0 SLEEP=1 is made to fail: a current with no DC solution is switched on for its solves
    corner = simulator.corner("ss_n40C_1v60")
    found = member(simulator, ISOBUF)
    settings = reference.settings_of(simulator)
    walked = WALKED + [{"A": 1, "SLEEP": 1}]
    doomed = reference.tag(walked[1])
    build = reference.build_deck

    def failing(*args):
        deck = build(*args)
        if f" {doomed} " not in deck:
            return deck
        deck = deck.replace("\n.control\n", "\nVdoom doom 0 0\n"
                            "Bdoom trap 0 I = 1e-30 * ln(1.5 - 2 * v(doom) - v(trap) * v(trap))\n"
                            "Rdoom trap 0 1e12\n.control\n")
        deck = deck.replace(f"echo UTDRIP BEGIN {doomed} reference\n",
                            f"alter Vdoom dc=1\necho UTDRIP BEGIN {doomed} reference\n")
        return deck.replace(f"echo UTDRIP END {doomed} supply\n",
                            f"echo UTDRIP END {doomed} supply\nalter Vdoom dc=0\n")

    monkeypatch.setattr(reference, "build_deck", failing)
    readings = reference.measure_states(simulator, corner, found, walked, tmp_path / "failing",
                                        settings)
    monkeypatch.undo()
    clean = reference.measure_states(simulator, corner, found, walked, tmp_path / "clean",
                                     settings)

    failed = readings[reference.key(walked[1])]
    assert not failed.passed and failed.state == "A=0 SLEEP=1", failed.reason
    assert "stepping failed" in failed.reason
    assert (tmp_path / "failing" / f"from_{reference.tag(walked[2])}" / "reference.log").is_file()
    for values in walked[:1] + walked[2:]:
        reading, wanted = readings[reference.key(values)], clean[reference.key(values)]
        assert reading.passed, reading.reason
        assert reading.total == pytest.approx(wanted.total, rel=1e-6, abs=0)
        assert reading.power == {pin: pytest.approx(value, rel=1e-6, abs=0)
                                 for pin, value in wanted.power.items()}


def test_session_deck_solves_each_state_twice(simulator, tmp_path):
    corner = simulator.corner("ss_n40C_1v60")
    deck = reference.build_deck(simulator, corner, member(simulator, ISOBUF), WALKED, tmp_path,
                                reference.settings_of(simulator))
    assert deck.count("\nop\n") == 6 and deck.count("alter VVPWR dc=") == 6
    assert "alter VVPWR dc=0\necho UTDRIP BEGIN A=1+SLEEP=0 supply" in deck
    assert "alter VSLEEP dc=-1.6\nalter VVGND dc=-1.6" in deck


# ONE STATE PER SESSION
def reading_of(total, vpwr):
    return reference.Reading(True, "", total, {"VPWR": vpwr}, state="A=1 SLEEP=0")


@pytest.mark.parametrize("larger", ["session", "alone"])
@pytest.mark.parametrize("figure", ["total", "VPWR"])
@pytest.mark.parametrize("low, high, passed", [
    (1e-12 * 0.99501, 1e-12, True), (1e-12 * 0.99499, 1e-12, False),
    # the floor, 5e-16 A at 1.6 V
    (1e-18, 1e-18 + 7.99e-16, True), (1e-18, 1e-18 + 8.01e-16, False)])
def test_alone_against_the_session(larger, figure, low, high, passed):
    ours, theirs = (high, low) if larger == "session" else (low, high)
    session = reading_of(ours if figure == "total" else high, ours if figure == "VPWR" else high)
    single = reading_of(theirs if figure == "total" else high,
                        theirs if figure == "VPWR" else high)
    found = {agreement.figure: agreement
             for agreement in reference.agree(session, single, "isobufsrc_4", VDD, SETTINGS)}
    assert sorted(found) == ["VPWR", "total"]
    assert found[figure].passed is passed
    other, = set(found) - {figure}
    assert found[other].passed and found[other].error == 0.0


@pytest.mark.parametrize("which", ["session", "alone"])
def test_alone_fails_with_a_failed_reading(which):
    failed = reference.Reading(False, "Warning: source stepping failed", state="A=1 SLEEP=0")
    readings = {"session": reading_of(1e-12, 1e-12), "alone": reading_of(1e-12, 1e-12)}
    readings[which] = failed
    found, = reference.agree(readings["session"], readings["alone"], "isobufsrc_4", VDD,
                             SETTINGS)
    assert not found.passed and "source stepping failed" in found.reason


def test_combinational_cell_is_read_at_its_plain_op(simulator, tmp_path):
    corner = simulator.corner("ss_n40C_1v60")
    deck = reference.build_deck(simulator, corner, member(simulator, ISOBUF),
                                [{"A": 0, "SLEEP": 0}], tmp_path, reference.settings_of(simulator))
    assert "Bhold" not in deck and "Vrelease" not in deck
    assert deck.count("\nop\n") == 2 and "dc " not in deck


def test_well_and_supplies_come_from_the_release_at_the_supply(config):
    # isobufsrc_8 A=0 SLEEP=0 at ss: I(VPB) read with node 0 at ground was 4.0037e-15 A
    # against 4.8629e-15 A in the bulk currents, the roundoff of its body resistors
    found, (block, supply) = block_of(config, ISOBUF, {"A": 1, "SLEEP": 0}, ground=8e-15,
                                      well=4.8629e-15)
    block.values["i(vvpb)"], block.values["i(vvpwr)"] = -4.0037e-15, -1e-15
    reading = reference.read(block, supply, found, {"A": 1, "SLEEP": 0}, VDD, SETTINGS)
    assert reading.passed, reading.reason
    assert reading.well == pytest.approx(4.8629e-15, rel=1e-12, abs=0)
    assert reading.power == {"VPWR": pytest.approx(VDD * 8e-15, rel=1e-12, abs=0)}
    block.values["i(vvgnd)"] = 9e-15
    assert reference.read(block, supply, found, {"A": 1, "SLEEP": 0}, VDD,
                          SETTINGS).total == pytest.approx(VDD * 9e-15, rel=1e-12, abs=0)


# SECOND SIMULATION: THE STATES RUN
def states_rows(simulator, corner, cell, folder):
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = (pool.submit(states.simulate, simulator.path, corner.name, cell, folder / "states",
                            corner.gmin, netlists=NETLISTS),
                pool.submit(states.simulate, simulator.path, corner.name, [cell],
                            folder / "resolve", 10 * corner.gmin, netlists=NETLISTS,
                            resolve_only=True))
        (blocks, _), (coarse, _) = (job.result() for job in runs)
    rows, _ = states.measure(simulator.path, corner.name, cell, blocks, coarse, netlists=NETLISTS)
    return {row["state"]: row for row in rows}


@pytest.mark.parametrize("cell, values, label", [
    (KAPWR16, {"A": 1, "SLEEP": 1}, "A=1 SLEEP=1"),
    # the held release of this state failed at two points, the plain op converges
    (BUF16, {"A": 1}, "A=1"),
    (LATCH, {"D": 0, "SLEEP_B": 0, "Q": 0}, "D=0 SLEEP_B=0 Q=0"),
    (LATCH, {"D": 0, "SLEEP_B": 0, "Q": 1}, "D=0 SLEEP_B=0 Q=1")])
def test_reference_against_the_states_run(simulator, tmp_path, cell, values, label):
    corner = simulator.corner("ss_n40C_1v60")
    found = member(simulator, cell)
    reading = reference.measure_one(simulator, corner, found, values, tmp_path / "reference",
                                    reference.settings_of(simulator))
    row = states_rows(simulator, corner, cell, tmp_path)[label]
    assert reading.passed, reading.reason
    assert row["status"] == "pass", row["reason"]
    print(f"\n{cell} {label} at ss: reference {reading.total:.6e} W {reading.power}, "
          f"states {row['total_W']:.6e} W")
    assert reading.total == pytest.approx(row["total_W"], rel=1e-3, abs=0)
    for pin, value in reading.power.items():
        assert value == pytest.approx(row[f"power_{pin}_W"], rel=0.05, abs=1e-15)


def test_hold_keeps_the_stored_level(simulator, tmp_path):
    # Without the hold both hold states of the latch settle to one level, so one of them
    # must fail its Q check.
    corner = simulator.corner("ss_n40C_1v60")
    found = member(simulator, LATCH)
    settings = reference.settings_of(simulator)
    readings = []
    for level in (0, 1):
        values = {"D": 0, "SLEEP_B": 0, "Q": level}
        folder = tmp_path / f"q{level}"
        folder.mkdir()
        deck = reference.build_deck(simulator, corner, found, [values], folder, settings)
        assert deck.count("Bhold") == 2
        deck = "\n".join(line for line in deck.splitlines() if not line.startswith("Bhold"))
        block, supply = spice.parse_blocks(spice.run(deck + "\n", folder, "reference"))
        readings.append(reference.read(block, supply, found, values, corner.vdd, settings))
    assert sorted(reading.passed for reading in readings) == [False, True]
    assert any("Q at" in reading.reason for reading in readings)


# PROOF CHECKS
def test_state_under_the_floor_fails_only_against_the_reference(config):
    # inputiso1p_1 A=0 SLEEP=1 at ss written with the figure of SLEEP low
    limits = config.proof
    written, measured = 4.104e-13, 1.368e-15
    total = Check("ss", "v2", "inputiso1p_1", "A=0 SLEEP=1", "total", written, measured,
                  allowed(measured, limits["instance_pct"], limits["instance_floor_W"]))
    view = Check("ss", "v2", "inputiso1p_1", "A=0 SLEEP=1", "VPWR", written, measured,
                 allowed(measured, limits["view_pct"], limits["view_floor_W"]))
    assert total.passed and not view.passed
    assert report.describe(view).startswith("v2 inputiso1p_1 (A=0 SLEEP=1) VPWR against the "
                                            "reference: STA 0.4104 pW")


def test_states_booking_leaves_out_failed_states(config, tmp_path):
    root = tmp_path / "build"
    (root / "states").mkdir(parents=True)
    text = (CASES / "writer" / "states" / "ss_n40C_1v60.csv").read_text().splitlines()
    header, rows = text[0], text[1:]
    failed = [row.replace(",pass,", ",fail,", 1) if ",A=1," in row and CLKINV in row else row
              for row in rows]
    (root / "states" / "ss_n40C_1v60.csv").write_text("\n".join([header] + failed) + "\n")
    found = states_booking(config.corner("ss_n40C_1v60"), root)
    assert (CLKINV, (("A", 0),)) in found and (CLKINV, (("A", 1),)) not in found
    assert found[(CLKINV, (("A", 0),))]["power"]["KAPWR"] == 2.7e-12
