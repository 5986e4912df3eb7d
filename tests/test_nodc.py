import pytest

from conftest import CASES
from utdrip import netlist, states
from utdrip.compare.grade import grade_corner
from utdrip.config import load
from utdrip.liberty import check, writer
from utdrip.liberty.kit import read_kit
from utdrip.proof import design, reference, sta, views
from utdrip.records import STATE_COLUMNS, read_states, states_path

# A MOS capacitor cell of the tests: no input, one state, no free node
MOSCAP = "utdrip_moscap"
NODC = CASES / "nodc"
CORNER = "ss_n40C_1v60"
FLOOR_W = 1e-20


@pytest.fixture(scope="module")
def moscap(simulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nodc")
    text = simulator.path.read_text()
    lef = f'lef = "{simulator.lef}"'
    assert lef in text or 'lef = "$PDK_ROOT' in text
    lines = [f'lef = "{NODC / "utdrip_moscap.lef"}"' if line.startswith("lef = ") else line
             for line in text.splitlines()]
    text = "\n".join(lines) + "\n"
    anchor = '  "sky130_fd_sc_hd__lpflow_bleeder_1",\n]'
    assert anchor in text
    text = text.replace(anchor, f'  "sky130_fd_sc_hd__lpflow_bleeder_1",\n  "{MOSCAP}",\n]', 1)
    text += (f'\n[[cell]]\nname = "{MOSCAP}"\nfunctions = {{}}\n'
             'pg_types = {KAPWR = "backup_power", VPWR = "primary_power", '
             'VGND = "primary_ground", VPB = "nwell", VNB = "pwell"}\nsignal_power = "KAPWR"\n')
    path = folder / "utdrip.toml"
    path.write_text(text)
    config = load(path)
    corner = config.corner(CORNER)
    blocks, _ = states.simulate(path, CORNER, [MOSCAP], folder / "states", corner.gmin,
                                netlists=NODC)
    coarse, _ = states.simulate(path, CORNER, [MOSCAP], folder / "resolve", 10 * corner.gmin,
                                netlists=NODC, resolve_only=True)
    rows, _ = states.measure(path, CORNER, MOSCAP, blocks, coarse, netlists=NODC)
    return config, rows, folder


def table_of(rows, folder):
    """The rows as the states stage writes them and the later stages read them."""
    states.write_table(states_path(CORNER, folder), rows, STATE_COLUMNS)
    return read_states(CORNER, folder)


def test_states(moscap):
    _, rows, _ = moscap
    row, = rows
    assert (row["state"], row["when"], row["status"]) == ("always", "1", "pass"), row["reason"]
    assert row["total_W"] == 0.0
    assert (row["power_KAPWR_W"], row["power_VPWR_W"]) == (0.0, 0.0)
    assert sorted(row["no_dc_path"].split()) == ["KAPWR", "VPWR"]
    # what the pins read is roundoff far under the floor
    assert abs(row["current_KAPWR_A"]) * 1.6 < FLOOR_W
    assert row["node_move_V"] == "" and row["unresolved"] == ""
    assert row["conducting_stack"] in ("P:KAPWR", "N:VGND")


def test_lib(moscap):
    config, rows, folder = moscap
    bias = writer.bias_pins(NODC / f"{MOSCAP}.spice", MOSCAP)
    text = writer.write_cell(config, CORNER, MOSCAP, table_of(rows, folder), bias=bias)
    assert "when" not in text and "leakage_state" not in text
    assert text.count("leakage_power ()") == 2
    from liberty.parser import parse_liberty
    cell, = parse_liberty('library ("made_up") {\n' + text + "}\n").get_groups("cell")
    assert check.check_cell(cell) == []


def test_compare(moscap):
    config, rows, folder = moscap
    kit = read_kit(NODC / f"kit_{CORNER}.lib", [MOSCAP])
    grade = grade_corner(config, CORNER, table_of(rows, folder), kit, cells=[MOSCAP])
    row, = grade.rows
    assert row["shipped_W"] == pytest.approx(3.24e-12, rel=1e-12, abs=0)
    assert row["error_pct"] == pytest.approx(-100.0, rel=1e-12, abs=0) and row["digit"] == 1
    assert grade.median_pct == pytest.approx(100.0, rel=1e-12, abs=0)


def test_proof(moscap):
    config, rows, folder = moscap
    corner = config.corner(CORNER)
    path = NODC / f"{MOSCAP}.spice"
    member = reference.Member(design.Instance("moscap", MOSCAP, {}), config.cell(MOSCAP),
                              netlist.parse(path, MOSCAP), path.resolve())
    reading = reference.measure_one(config, corner, member, {}, folder / "reference",
                                    reference.settings_of(config))
    assert reading.passed, reading.reason
    assert abs(reading.total) < FLOOR_W

    text = writer.write_cell(config, CORNER, MOSCAP, table_of(rows, folder))
    char = folder / "char.lib"
    char.write_text(writer.library(writer.write_header(config, corner, "made_up"), [text]))
    for pin in ("unsplit", "KAPWR", "VPWR"):
        liberty = char
        if pin != "unsplit":
            liberty = folder / f"view_{pin}.lib"
            liberty.write_text(views.build_view(char.read_text(), pin, {MOSCAP: ["1"]}))
        out = sta.run(liberty, NODC / "moscap.v", "moscap_top", NODC / "vectors.csv",
                      folder / "sta" / pin, pin)
        assert sta.parse(out, ["v0"], ["moscap"]) == {("v0", "moscap"): 0.0}


def test_temperature_sweep(moscap):
    # every step of a cell with no DC path reads exactly 0, and no fall is listed
    from utdrip.temperature.fits import trend
    from utdrip.temperature.sweep import simulate_cell
    config, _, folder = moscap
    run = simulate_cell(config.path, CORNER, MOSCAP, folder / "temperature", netlists=NODC)
    state, = run.states
    accepted = [step for step in state.steps if step.accepted]
    assert len(accepted) >= len(state.steps) - 2
    assert {step.total_W for step in accepted} == {0.0}
    assert all(set(step.power.values()) == {0.0} for step in accepted)
    found = trend(state.steps)
    assert found.falls == [] and found.wide is None
