from pathlib import Path

import pandas as pd
import pytest

from utdrip import compare
from utdrip.compare.grade import grade_corner, kit_median
from utdrip.compare.report import plain_section, write_findings
from utdrip.config import Cell, Config, Corner, Library, Release
from utdrip.liberty.kit import read_kit
from utdrip.records import STATE_COLUMNS

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
CELL = "cell_iso"


def config():
    return Config(
        path=Path("utdrip.toml"), kit="sky130A", library="sky130_fd_sc_hd", models="", liberty="", lef="", spice="",
        solver={}, screen={}, grade={"kit_median_max_pct": 50.0},
        corners=[Corner(name=CORNER, models="tt", vdd=1.8, temp=25.0, gmin=1e-18,
                        release={"named": Release(False, "test")})],
        cells=[Cell(name=CELL, functions={"X": "A&!SLEEP"}, signal_power="VPWR",
                    pg_types={"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"})],
        libraries={"named": Library("named", "utdrip_case", [CELL])})


def states(rows):
    records = []
    for state, when, status, total in rows:
        record = dict.fromkeys(STATE_COLUMNS)
        record.update(corner=CORNER, cell=CELL, state=state, when=when, status=status, total_W=total,
                      power_VPWR_W=total, leaking_device="XM3", leaking_model="nfet_01v8",
                      leaking_w_um=0.65, leaking_l_um=0.15, unresolved=False)
        records.append(record)
    return pd.DataFrame(records, columns=STATE_COLUMNS)


# kit_cover.lib: !A&SLEEP 1 pW, A 2 pW, A&!SLEEP 3 pW
TABLE = [("A=0 SLEEP=0", "!A&!SLEEP", "pass", 5e-12),
         ("A=0 SLEEP=1", "!A&SLEEP", "pass", 1.5e-12),
         ("A=1 SLEEP=0", "A&!SLEEP", "pass", 3e-12),
         ("A=1 SLEEP=1", "A&SLEEP", "pass", 2.2e-12)]


def test_kit_median():
    assert kit_median([10.0, -80.0, 30.0, -5.0, 200.0]) == 30.0
    assert kit_median([-10.0, 40.0]) == 25.0
    with pytest.raises(ValueError):
        kit_median([])


def test_uncovered_and_overlap():
    grade = grade_corner(config(), CORNER, states(TABLE), read_kit(CASES / "kit_cover.lib", [CELL]))
    assert grade.uncovered[CELL] == ["A=0 SLEEP=0"]
    assert grade.overlap[CELL] == ["A=1 SLEEP=0"]

    graded = {row["state"]: row for row in grade.rows if row["digit"] is not None}
    assert sorted(graded) == ["A=0 SLEEP=1", "A=1 SLEEP=1"]
    assert graded["A=0 SLEEP=1"]["error_pct"] == pytest.approx(50.0, rel=1e-6, abs=0)
    assert graded["A=0 SLEEP=1"]["digit"] == 7
    assert graded["A=1 SLEEP=1"]["digit"] == 5
    assert grade.median_pct == pytest.approx(30.0, rel=1e-6, abs=0)
    assert grade.within


def test_failed_states_not_graded():
    table = [(state, when, "fail", total) for state, when, _, total in TABLE]
    with pytest.raises(ValueError, match="no graded state"):
        grade_corner(config(), CORNER, states(table), read_kit(CASES / "kit_cover.lib", [CELL]))


def test_missing_pin_power_fails():
    table = states(TABLE)
    table.loc[1, "power_VPWR_W"] = None
    with pytest.raises(ValueError, match="power_VPWR_W"):
        grade_corner(config(), CORNER, table, read_kit(CASES / "kit_cover.lib", [CELL]))


def test_findings(tmp_path):
    grade = grade_corner(config(), CORNER, states(TABLE), read_kit(CASES / "kit_cover.lib", [CELL]))
    path = write_findings(
        tmp_path / f"findings_{CORNER}.md", CORNER, grade.rows, grade.median_pct, limit_pct=grade.limit_pct,
        uncovered=grade.uncovered, overlap=grade.overlap, means=grade.means, kit_path=grade.kit_path,
        states_path=tmp_path / "states" / f"{CORNER}.csv", run="python -m utdrip.compare --corner tt_025C_1v80, 2000-01-01 00:00 UTC")
    text = path.read_text()
    assert "--corner tt_025C_1v80, 2000-01-01" in text
    assert "| cell_iso | A=0 SLEEP=1 | 1.500 | 1.500 |  |  |  | 1.000 | +50.0 | 7 | XM3 nfet_01v8 0.65/0.15 |  |" in text
    assert "| cell_iso | 0 7 0 5 |" in text
    assert "over the 2 graded states of every library together: 30.0%" in text
    lines = compare.library_table(config(), config().corners[0], grade)
    assert "| named | 1 of 1 | 0 | 2 | 30.0% | no, test |" in lines
    assert "| named | cell_iso | 2 | 30.0% |  |" in lines


def test_findings_zero_gmin(tmp_path):
    table = states(TABLE)
    table["unresolved"] = table["unresolved"].astype(object)
    table.loc[1, ["unresolved", "node_move_V", "zero_gmin_VPWR_W"]] = ["VPWR", 0.2e-3, 0.6e-12]
    table.loc[3, ["unresolved", "node_move_V"]] = ["VPWR", 39e-3]
    grade = grade_corner(config(), CORNER, table, read_kit(CASES / "kit_cover.lib", [CELL]))
    path = write_findings(
        tmp_path / "findings.md", CORNER, grade.rows, grade.median_pct, limit_pct=grade.limit_pct,
        uncovered=grade.uncovered, overlap=grade.overlap, means=grade.means, kit_path=grade.kit_path,
        states_path=tmp_path / "states.csv", run="test")
    text = path.read_text()
    assert "| unresolved VPWR, zero-gmin VPWR 0.6000 |" in text
    assert "| unresolved VPWR, no zero-gmin figure (a free node moved 39 mV) |" in text


def test_missing_table(tmp_path, capsys):
    assert compare.main(["--corner", CORNER, "--build", str(tmp_path), "--out", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


# PLAIN NETLIST STUDY
def test_plain_section_ratio_and_missing_twin():
    from types import SimpleNamespace

    def grade(total, median, state="A=1"):
        row = {"cell": CELL, "state": state, "total_W": total, "error_pct": 10.0, "digit": 5,
               "status": "pass", "reason": ""}
        return SimpleNamespace(rows=[row], median_pct=median)

    lines = plain_section(grade(2e-12, 27.2), grade(3e-12, 16.1))
    assert any("| 2.000 | 3.000 | 1.5 | +10.0 | 5 |  |" in line for line in lines)
    assert lines[-1] == "Kit median of the plain netlist: 16.1% (extracted: 27.2%)."
    with pytest.raises(ValueError, match="no extracted twin"):
        plain_section(grade(2e-12, 27.2), grade(3e-12, 16.1, state="A=0"))


def test_study_graded_on_the_cells_it_ran_on():
    kit = read_kit(CASES / "kit_cover.lib", [CELL])
    plain = grade_corner(config(), CORNER, states(TABLE), kit, cells={CELL})
    assert plain.median_pct == pytest.approx(30.0, rel=1e-6, abs=0) and plain.libraries == {}
    with pytest.raises(ValueError, match="holds cell_iso, which the study did not name"):
        grade_corner(config(), CORNER, states(TABLE), kit, cells=set())


# CORNER WITHOUT A SHIPPED TABLE
def test_corner_without_table_is_measured_not_graded(tmp_path):
    found = config()
    found.corners[0].temp, found.corners[0].shipped = 150.0, False
    grade = grade_corner(found, CORNER, states(TABLE), None)
    assert grade.median_pct is None and grade.within is None and grade.kit_path is None
    assert [row["digit"] for row in grade.rows] == [None] * 4
    assert [row["total_W"] for row in grade.rows] == [5e-12, 1.5e-12, 3e-12, 2.2e-12]

    path = write_findings(tmp_path / "findings.md", CORNER, grade.rows, grade.median_pct,
                          limit_pct=50.0, uncovered=grade.uncovered, overlap=grade.overlap,
                          means=grade.means, kit_path=None, states_path=tmp_path / "states.csv",
                          run="test", extrapolated=True)
    text = path.read_text()
    assert text.startswith(f"# Leakage findings at {CORNER}, model extrapolation\n")
    assert text.count("no kit median applies") == 1
    assert "Kit median" not in text and "shipped" not in text.split("|", 1)[1]
    assert "| cell_iso | A=0 SLEEP=1 | 1.500 | 1.500 |" in text


# A SHIPPED CORNER WITH NO STATE
def test_cell_without_shipped_state_is_listed_ungraded(tmp_path):
    from utdrip.liberty.kit import Kit, KitCell
    kit = Kit(path=tmp_path / "kit.lib", unit="1nW", unit_W=1e-9,
              cells={CELL: KitCell(CELL, [], 0.0)})
    grade = grade_corner(config(), CORNER, states(TABLE), kit)
    assert grade.median_pct is None and grade.within is None
    assert all(row["digit"] is None and row["ungraded"] for row in grade.rows)
    assert grade.uncovered[CELL] == []
    path = write_findings(tmp_path / "findings.md", CORNER, grade.rows, grade.median_pct,
                          limit_pct=50.0, uncovered=grade.uncovered, overlap=grade.overlap,
                          means=grade.means, kit_path=kit.path, states_path=tmp_path / "s.csv",
                          run="test")
    text = path.read_text()
    assert text.count("ungraded: the kit ships no leakage_power group for the cell") == 4
    assert "no kit median" in text and "together" not in text
    assert f"| {CELL} | none | 0 |  | 2.925 |" in text


def test_shipped_groups_counted(tmp_path):
    kit = kit_of(tmp_path, {CELL: dict(SHIPPED, **{"A&SLEEP": 0.0})})
    grade = grade_corner(config(), CORNER, states(TABLE), kit)
    assert (grade.means[CELL]["groups"], grade.means[CELL]["positive"]) == (4, 3)
    path = write_findings(tmp_path / "findings.md", CORNER, grade.rows, grade.median_pct,
                          limit_pct=50.0, uncovered=grade.uncovered, overlap=grade.overlap,
                          means=grade.means, kit_path=kit.path, states_path=tmp_path / "s.csv",
                          run="test")
    assert f"| {CELL} | 4, 3 positive | 1.000 | 1.750 | 2.925 |" in path.read_text()


# TWINS
def test_twins_beside_each_other(tmp_path):
    from utdrip.compare import twins
    from utdrip.config import ROOT, load
    hdll = load(ROOT / "utdrip-hdll.toml")
    hdll.twin_build = str(tmp_path)
    (tmp_path / "states").mkdir()
    theirs = states(TABLE)
    theirs["cell"] = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
    theirs["corner"] = "tt_025C_1v80"
    theirs.to_csv(tmp_path / "states" / "tt_025C_1v80.csv", index=False)
    rows = [{"cell": "sky130_fd_sc_hdll__isobufsrc_4", "state": state, "total_W": total / 4,
             "leaking_device": "X5", "leaking_model": "sky130_fd_pr__pfet_01v8_hvt",
             "leaking_w_um": 1.0, "leaking_l_um": 0.18}
            for state, _, _, total in TABLE]
    rows[2]["total_W"] = TABLE[2][3] / 10
    hdll.cells = [cell for cell in hdll.cells if cell.name.endswith("isobufsrc_4")]
    lines, largest = twins.section(hdll, hdll.corner("tt_025C_1v80"), rows)
    text = "\n".join(lines)
    assert "| isobufsrc_4 | lpflow_isobufsrc_4 | A=1 SLEEP=0 | 0.3000 | 3.000 | 0.1 |" in text
    assert largest[0] == pytest.approx(0.1, rel=1e-12) and largest[2] == "A=1 SLEEP=0"
    assert ("| X5 pfet_01v8_hvt 1/0.18 | XM3 nfet_01v8 0.65/0.15 "
            "| pfet_01v8_hvt against nfet_01v8, W 1 against 0.65 um, L 0.18 against 0.15 um |") in text
    assert "lpflow_clkinvkapwr_2" in text and "no such macro" in text
    # the hd cells are characterised at every shipped corner, ss_n40C_1v44 among them
    with pytest.raises(FileNotFoundError, match="ss_n40C_1v44.csv is missing"):
        twins.section(hdll, hdll.corner("ss_n40C_1v44"), rows)
    hot = hdll.corner("ss_n40C_1v44")
    hot.name = "ss_150C_1v60"
    assert twins.section(hdll, hot, rows) == (None, None)


def twin_row(total, model="sky130_fd_pr__pfet_01v8_hvt", width=1.0, length=0.18):
    return {"cell": "sky130_fd_sc_hdll__isobufsrc_4", "state": "A=0 SLEEP=0", "total_W": total,
            "status": "pass", "leaking_device": "X5", "leaking_model": model,
            "leaking_w_um": width, "leaking_l_um": length}


def test_what_sets_twin_devices_apart():
    from utdrip.compare.twins import difference
    here = twin_row(1e-12)
    assert difference(here, twin_row(1e-12)) == "the same model and size"
    assert difference(here, twin_row(1e-12, length=0.15)) == "L 0.18 against 0.15 um"
    assert difference(twin_row(1e-12, width=0.42), here) == "W 0.42 against 1 um"
    assert difference(here, dict(here, leaking_device="")) == "no leaking device named"


@pytest.mark.parametrize("ratio, named", [(2.0, False), (2.01, True), (0.5, False), (0.499, True)])
def test_device_named_only_past_a_factor_of_two(tmp_path, ratio, named):
    from utdrip.compare import twins
    from utdrip.config import ROOT, load
    hdll = load(ROOT / "utdrip-hdll.toml")
    hdll.twin_build = str(tmp_path)
    (tmp_path / "states").mkdir()
    theirs = states(TABLE)
    theirs["cell"] = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
    theirs.to_csv(tmp_path / "states" / "tt_025C_1v80.csv", index=False)
    rows = [twin_row(TABLE[0][3] * ratio)]
    rows[0]["state"] = TABLE[0][0]
    hdll.cells = [cell for cell in hdll.cells if cell.name.endswith("isobufsrc_4")]
    lines, _ = twins.section(hdll, hdll.corner("tt_025C_1v80"), rows)
    row, = [line for line in lines if line.startswith("| isobufsrc_4 |")]
    assert row.endswith("| pfet_01v8_hvt against nfet_01v8, W 1 against 0.65 um, "
                        "L 0.18 against 0.15 um |") == named
    assert row.endswith("|  |") == (not named)


# TWO LIBRARIES
OTHER = "cell_other"


def two_library_config():
    found = config()
    found.cells.append(Cell(name=OTHER, functions={"X": "A&!SLEEP"}, signal_power="VPWR",
                            pg_types=dict(found.cells[0].pg_types)))
    found.libraries["section"] = Library("section", "utdrip_case_section", [OTHER, "cell_unbuilt"])
    found.corners[0].release["section"] = Release(False, "test")
    return found


def kit_of(tmp_path, cells):
    from utdrip.liberty.kit import Kit, KitCell, LeakageGroup
    return Kit(path=tmp_path / "kit.lib", unit="1nW", unit_W=1e-9,
               cells={name: KitCell(name, [LeakageGroup(when, value, "VPWR")
                                           for when, value in groups.items()], 1e-12)
                      for name, groups in cells.items()})


def both(table, other):
    other = states(other)
    other["cell"] = OTHER
    return pd.concat([states(table), other], ignore_index=True)


SHIPPED = {"!A&!SLEEP": 4e-12, "!A&SLEEP": 1e-12, "A&!SLEEP": 2e-12, "A&SLEEP": 2e-12}


def test_kit_median_per_library(tmp_path):
    # named: +25%, +50%, +50%, +10%; section: -50% in every state
    halves = [(state, when, status, SHIPPED[when] / 2) for state, when, status, _ in TABLE]
    grade = grade_corner(two_library_config(), CORNER, both(TABLE, halves),
                         kit_of(tmp_path, {CELL: SHIPPED, OTHER: SHIPPED}))
    named, section = grade.libraries["named"], grade.libraries["section"]
    assert named.median_pct == pytest.approx(37.5, rel=1e-9, abs=0)
    assert section.median_pct == pytest.approx(50.0, rel=1e-9, abs=0)
    assert named.graded == section.graded == 4
    assert (named.built, named.members) == ([CELL], 1)
    assert (section.built, section.members) == ([OTHER], 2)
    assert section.cells[OTHER][1] == pytest.approx(50.0, rel=1e-9, abs=0)
    assert grade.median_pct == pytest.approx(50.0, rel=1e-9, abs=0)
    assert {row["library"] for row in grade.rows if row["cell"] == OTHER} == {"section"}


def test_cell_left_out_by_name_stays_out_of_its_library_median(tmp_path):
    # section: one cell at -50% in every state, another at +10%; the first left out
    halves = [(state, when, status, SHIPPED[when] / 2) for state, when, status, _ in TABLE]
    found = two_library_config()
    found.cells.append(Cell(name="cell_third", functions={"X": "A&!SLEEP"}, signal_power="VPWR",
                            pg_types=dict(found.cells[0].pg_types)))
    found.libraries["section"].cells.append("cell_third")
    third = states([(state, when, status, SHIPPED[when] * 1.1)
                    for state, when, status, _ in TABLE])
    third["cell"] = "cell_third"
    table = pd.concat([both(TABLE, halves), third], ignore_index=True)
    kit = kit_of(tmp_path, {CELL: SHIPPED, OTHER: SHIPPED, "cell_third": SHIPPED})
    whole = grade_corner(found, CORNER, table, kit).libraries["section"]
    assert whole.graded == 8 and whole.left_out == []
    assert whole.median_pct == pytest.approx(30.0, rel=1e-9, abs=0)
    found.corners[0].left_out = {OTHER: "A=0 SLEEP=1 fails its screen"}
    section = grade_corner(found, CORNER, table, kit).libraries["section"]
    assert section.left_out == [OTHER] and section.graded == 4
    assert section.median_pct == pytest.approx(10.0, rel=1e-9, abs=0)
    assert section.cells[OTHER][1] == pytest.approx(50.0, rel=1e-9, abs=0)
    lines = compare.library_table(found, found.corners[0], grade_corner(found, CORNER, table, kit))
    assert f"| section | {OTHER.split('__', 1)[-1]} | 4 | 50.0% | left out here: A=0 SLEEP=1 fails its screen |" in lines


def test_library_with_no_cell_built(tmp_path):
    found = two_library_config()
    found.cells.pop()
    grade = grade_corner(found, CORNER, states(TABLE), kit_of(tmp_path, {CELL: SHIPPED}))
    assert grade.libraries["section"].median_pct is None
    assert grade.libraries["section"].reason == "no cell built"
    lines = compare.library_table(found, found.corners[0], grade)
    assert "| section | 0 of 2 | 0 | 0 | none, no cell built | no, test |" in lines
    assert "| named | 1 of 1 | 0 | 4 | 37.5% | no, test |" in lines


def test_zero_kit_figure_is_a_finding_not_graded(tmp_path):
    zero = dict(SHIPPED, **{"A&SLEEP": 0.0})
    grade = grade_corner(config(), CORNER, states(TABLE), kit_of(tmp_path, {CELL: zero}))
    row = next(row for row in grade.rows if row["state"] == "A=1 SLEEP=1")
    assert row["digit"] is None and row["error_pct"] is None and row["shipped_W"] == 0.0
    assert row["ungraded"] == "the kit ships 0 W for the state"
    assert grade.libraries["named"].graded == 3
    assert grade.libraries["named"].median_pct == pytest.approx(50.0, rel=1e-9, abs=0)


def test_library_with_only_zero_kit_figures_has_no_median(tmp_path):
    zero = dict.fromkeys(SHIPPED, 0.0)
    grade = grade_corner(config(), CORNER, states(TABLE), kit_of(tmp_path, {CELL: zero}))
    assert grade.median_pct is None
    assert grade.libraries["named"].median_pct is None
    assert "no positive leakage figure" in grade.libraries["named"].reason


def test_library_whose_states_all_fail_is_an_error(tmp_path):
    failed = [(state, when, "fail", float("nan")) for state, when, _, _ in TABLE]
    with pytest.raises(ValueError, match="library named: no graded state"):
        grade_corner(config(), CORNER, states(failed), kit_of(tmp_path, {CELL: SHIPPED}))


def test_failed_state_where_the_kit_ships_nothing_leaves_no_median(tmp_path):
    # hdll section twins at ss_n40C_1v44: no group shipped, and some of our states fail
    from utdrip.liberty.kit import Kit, KitCell
    kit = Kit(path=tmp_path / "kit.lib", unit="1nW", unit_W=1e-9,
              cells={CELL: KitCell(CELL, [], 0.0)})
    table = [TABLE[0], (TABLE[1][0], TABLE[1][1], "fail", float("nan"))] + TABLE[2:]
    grade = grade_corner(config(), CORNER, states(table), kit)
    found = grade.libraries["named"]
    assert found.median_pct is None and "no positive" in found.reason
    with pytest.raises(ValueError, match="library named: no graded state"):
        grade_corner(config(), CORNER, states([(state, when, "fail", float("nan"))
                                                for state, when, _, _ in TABLE]),
                     kit_of(tmp_path, {CELL: {"!A": 1e-12}}))


def test_table_of_a_library_not_characterised_here_is_refused(tmp_path):
    found = two_library_config()
    del found.corners[0].release["section"]
    halves = [(state, when, status, total) for state, when, status, total in TABLE]
    with pytest.raises(ValueError, match="not characterised there"):
        grade_corner(found, CORNER, both(TABLE, halves), kit_of(tmp_path, {CELL: SHIPPED}))


# A CELL WITH NO INPUT
DECAP = "made_up_decap"


def decap_config():
    found = config()
    found.cells.append(Cell(name=DECAP, functions={}, signal_power="KAPWR", pg_types={
        "KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground",
        "VPB": "nwell", "VNB": "pwell"}))
    found.libraries["named"].cells.append(DECAP)
    return found


def decap_states(total, closed="KAPWR VPWR"):
    table = states(TABLE)
    record = dict.fromkeys(STATE_COLUMNS)
    record.update(corner=CORNER, cell=DECAP, state="always", when="1", status="pass",
                  total_W=total, power_VPWR_W=0.0, power_KAPWR_W=total, leaking_device="X0",
                  leaking_model="pfet_01v8_hvt", leaking_w_um=0.87, leaking_l_um=0.59,
                  unresolved=False, no_dc_path=closed)
    return pd.concat([table, pd.DataFrame([record], columns=STATE_COLUMNS)], ignore_index=True)


def decap_kit(tmp_path, leakage):
    from utdrip.liberty.kit import KitCell
    kit = kit_of(tmp_path, {CELL: SHIPPED})
    kit.cells[DECAP] = KitCell(DECAP, [], leakage)
    return kit


def test_no_input_graded_on_cell_leakage_power(tmp_path):
    # the kit ships 3.24 pW for every decap and our models give no DC path: -100%
    grade = grade_corner(decap_config(), CORNER, decap_states(0.0), decap_kit(tmp_path, 3.24e-12))
    row, = [row for row in grade.rows if row["cell"] == DECAP]
    assert (row["shipped_W"], row["digit"]) == (3.24e-12, 1)
    assert row["error_pct"] == pytest.approx(-100.0, rel=1e-12, abs=0)
    assert row["shipped_as"] == "cell_leakage_power" and row["no_dc_path"] == "KAPWR VPWR"
    assert row["kit_positive"] and not row["ungraded"]


def test_no_input_graded_by_hand(tmp_path):
    grade = grade_corner(decap_config(), CORNER, decap_states(4.86e-12, ""),
                         decap_kit(tmp_path, 3.24e-12))
    row, = [row for row in grade.rows if row["cell"] == DECAP]
    assert row["error_pct"] == pytest.approx(50.0, rel=1e-9, abs=0)


def test_no_input_with_a_zero_kit_figure_is_not_graded(tmp_path):
    grade = grade_corner(decap_config(), CORNER, decap_states(0.0), decap_kit(tmp_path, 0.0))
    row, = [row for row in grade.rows if row["cell"] == DECAP]
    assert row["digit"] is None and row["ungraded"] and not row["kit_positive"]


def test_a_total_of_zero_stays_out_of_the_label_pairs(tmp_path):
    grade = grade_corner(decap_config(), CORNER, decap_states(0.0), decap_kit(tmp_path, 3.24e-12))
    assert DECAP not in compare.graded_pairs(grade)
    assert CELL in compare.graded_pairs(grade)


def test_notes_of_a_state_with_no_off_device():
    from utdrip.compare.report import state_notes
    base = {"unresolved": "", "shipped_as": "", "no_dc_path": "", "conducting_stack": ""}
    bleeder = dict(base, total_W=9.46e-5, conducting_stack="N:VGND>VPWR>a_147_105")
    assert state_notes(bleeder) == [
        "no device off: a designed current through N:VGND>VPWR>a_147_105, not leakage; "
        "the device named has the largest Vds"]
    decap = dict(base, total_W=0.0, conducting_stack="P:KAPWR", no_dc_path="VPWR KAPWR",
                 shipped_as="cell_leakage_power")
    assert state_notes(decap) == ["shipped as cell_leakage_power only",
                                  "no DC path in the models: VPWR KAPWR written as 0",
                                  "no device off; the device named has the largest Vds"]
