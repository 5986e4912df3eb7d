import math
import shutil

import pandas as pd
import pytest

from conftest import CLKINV, ISOBUF
from utdrip import config as configuration
from utdrip.liberty import writer
from utdrip.proof import design, sta, views
from utdrip.proof.bounds import Check, allowed, worst

from test_writer import CASES

TWO = CASES.parent / "proof" / "lpflow_two.v"
TWO_VECTORS = CASES.parent / "proof" / "vectors.csv"

CORNER = "ss_n40C_1v60"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LEGAL = {CLKINV: ["!A", "A"], ISOBUF: ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]}
INSTANCES = ["clkinvkapwr_2", "isobufsrc_4"]
VECTORS = ["v0", "v1", "v2", "v3"]


@pytest.fixture(scope="module")
def case_config():
    return configuration.load(CASES / "writer.toml")


def char_library(config, folder, vpwr_share=0.0):
    """The case states of ss written and combined; vpwr_share (W) is added to VPWR of
    clkinvkapwr_2 with A high, so that cell draws from both supplies in that state."""
    root = folder / "root"
    shutil.copytree(CASES, root)
    path = root / "states" / f"{CORNER}.csv"
    table = pd.read_csv(path, keep_default_na=False, na_values=[""])
    rows = (table["cell"] == CLKINV) & (table["state"] == "A=1")
    table.loc[rows, "power_VPWR_W"] = vpwr_share
    table.loc[rows, "total_W"] = table.loc[rows, "total_W"] + vpwr_share
    table.to_csv(path, index=False)
    corner = config.corner(CORNER)
    writer.write_char(config, CORNER, folder / "char", root=root)
    library = writer.combine(config, corner, folder / "char", folder / "char.lib",
                             [CLKINV, ISOBUF], "case")
    return library, table


def report_power(library, folder, name):
    return sta.parse(sta.run(library, TWO, "lpflow_two", TWO_VECTORS, folder / name, name),
                     VECTORS, INSTANCES)


def report_power_written(found, folder, name):
    """report_power of a written library on the instances of its own cells."""
    return sta.parse(sta.run(found.path, found.netlist, "lpflow_two", found.vectors,
                             folder / name, name), VECTORS, found.instances)


def view_file(library, folder, pin):
    path = folder / f"view_{pin}.lib"
    path.write_text(views.build_view(library.read_text(), pin, LEGAL))
    return path


# RAIL VIEWS
def test_view_of_a_pin_the_cell_lacks_reads_zero(case_config, tmp_path):
    library, table = char_library(case_config, tmp_path)
    figures = report_power(view_file(library, tmp_path, "KAPWR"), tmp_path, "kapwr")
    kapwr = table[table["cell"] == CLKINV].set_index("state")["power_KAPWR_W"]
    for vector in VECTORS:
        assert figures[(vector, "isobufsrc_4")] == 0.0
    assert figures[("v0", "clkinvkapwr_2")] == pytest.approx(kapwr["A=0"], rel=1e-6, abs=0)
    assert figures[("v1", "clkinvkapwr_2")] == pytest.approx(kapwr["A=1"], rel=1e-6, abs=0)


def test_view_keeps_only_its_pin(case_config, tmp_path):
    library, _ = char_library(case_config, tmp_path, vpwr_share=2e-12)
    text = views.build_view(library.read_text(), "VPWR", LEGAL)
    assert "cell_leakage_power" not in text
    assert 'related_pg_pin : "KAPWR"' not in text
    assert text.count("leakage_power ()") == 6


@pytest.mark.parametrize("planted", [
    ("    leakage_state_least", "    cell_leakage_power : 0.01;\n    leakage_state_least"),
    ("  technology (cmos);", "  default_cell_leakage_power : 0.01;\n  technology (cmos);"),
    ('      related_pg_pin : "VPWR";', '      related_pg_pin : "VGND";'),
])
def test_view_with_a_fallback_is_refused(case_config, tmp_path, planted):
    library, _ = char_library(case_config, tmp_path)
    text = views.build_view(library.read_text(), "VPWR", LEGAL)
    old, new = planted
    assert old in text
    with pytest.raises(views.ViewError):
        views.check_view(text.replace(old, new, 1), "VPWR", LEGAL)


def test_view_missing_a_state_is_refused(case_config, tmp_path):
    library, _ = char_library(case_config, tmp_path)
    with pytest.raises(views.ViewError, match="not legal"):
        views.build_view(library.read_text(), "VPWR", {CLKINV: ["A"], ISOBUF: LEGAL[ISOBUF]})
    with pytest.raises(views.ViewError, match="no legal states"):
        views.build_view(library.read_text(), "VPWR", {CLKINV: LEGAL[CLKINV]})


# HAND SUM OF THE VIEWS
def test_views_add_up_to_report_power(case_config, tmp_path):
    # clkinvkapwr_2 with A high draws 2 pW from VPWR and the rest from KAPWR, and OpenSTA
    # counts the groups of both pins
    library, table = char_library(case_config, tmp_path, vpwr_share=2e-12)
    row = table[(table["cell"] == CLKINV) & (table["state"] == "A=1")].iloc[0]
    unsplit = report_power(library, tmp_path, "unsplit")[("v1", "clkinvkapwr_2")]
    vpwr = report_power(view_file(library, tmp_path, "VPWR"), tmp_path, "vpwr")[("v1", "clkinvkapwr_2")]
    kapwr = report_power(view_file(library, tmp_path, "KAPWR"), tmp_path, "kapwr")[("v1", "clkinvkapwr_2")]
    print(f"\nviews {vpwr:.6e} + {kapwr:.6e} W; report_power {unsplit:.6e} W; "
          f"2 pW + KAPWR share {row['power_KAPWR_W']:.6e} W")
    assert vpwr == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert kapwr == pytest.approx(row["power_KAPWR_W"], rel=1e-6, abs=0)
    assert unsplit == pytest.approx(2e-12 + row["power_KAPWR_W"], rel=1e-6, abs=0)


def test_written_library_gives_each_state_its_total(case_config, tmp_path):
    # the fault of a backup_power KAPWR: OpenSTA dropped its groups and gave clkinvkapwr_2 its
    # cell_leakage_power, the mean of its states, in both
    root = written_root(case_config, tmp_path, ["named", "section"])
    table = pd.read_csv(CASES / "states" / f"{CORNER}.csv")
    from utdrip.proof import written_designs
    figures = {}
    netlist = design.read_netlist(TWO)
    for library, found in written_designs(case_config, case_config.corner(CORNER), TWO,
                                          TWO_VECTORS, netlist, tmp_path / "proof",
                                          root).items():
        figures |= report_power_written(found, tmp_path, library)
    vectors = design.read_vectors(netlist, case_config, TWO_VECTORS)
    for case in design.cases(netlist, vectors, case_config):
        label = " ".join(f"{pin}={bit}" for pin, bit in case.values.items())
        row = table[(table["cell"] == case.instance.cell) & (table["state"] == label)].iloc[0]
        shares = sum(row[f"power_{pin}_W"] for pin in ("VPWR", "KAPWR")
                     if not pd.isna(row[f"power_{pin}_W"]))
        assert figures[(case.vector, case.instance.name)] == pytest.approx(shares, rel=1e-6,
                                                                          abs=0)
    assert len(figures) == len(VECTORS) * len(INSTANCES)


# BOUNDS
@pytest.fixture(scope="module")
def limits(config):
    assert config.proof == {"instance_pct": 5.0, "instance_floor_W": 1e-12,
                            "view_pct": 5.0, "view_floor_W": 1e-15, "resolved_floor_W": 1e-17}
    return config.proof


def check(sta_value, spice_value, bound):
    return Check("tt", "v0", "clkinvkapwr_2", "A=1", "total", sta_value, spice_value, bound)


@pytest.mark.parametrize("sta_value, passed", [(104.9e-12, True), (105.1e-12, False),
                                               (95.1e-12, True), (94.9e-12, False)])
def test_instance_bound_percent(limits, sta_value, passed):
    bound = allowed(100e-12, limits["instance_pct"], limits["instance_floor_W"])
    assert check(sta_value, 100e-12, bound).passed is passed


@pytest.mark.parametrize("sta_value, passed", [(1.19e-12, True), (1.21e-12, False), (0.0, True)])
def test_instance_bound_floor(limits, sta_value, passed):
    bound = allowed(0.2e-12, limits["instance_pct"], limits["instance_floor_W"])
    assert bound == 1e-12
    assert check(sta_value, 0.2e-12, bound).passed is passed


@pytest.mark.parametrize("sta_value, passed", [(0.99e-15, True), (1.01e-15, False),
                                               (4.2e-15 - 0.99e-15, True), (4.2e-15 - 1.01e-15, False)])
def test_view_bound_floor(limits, sta_value, passed):
    spice_value = 0.0 if sta_value < 2e-15 else 4.2e-15
    bound = allowed(spice_value, limits["view_pct"], limits["view_floor_W"])
    assert check(sta_value, spice_value, bound).passed is passed


@pytest.mark.parametrize("sta_value, passed", [(0.99e-17, True), (1.01e-17, False)])
def test_resolved_share_floor(limits, sta_value, passed):
    bound = allowed(0.0, limits["view_pct"], limits["resolved_floor_W"])
    assert check(sta_value, 0.0, bound).passed is passed


@pytest.mark.parametrize("sta_value, passed", [(1.0499e-12, True), (1.0501e-12, False)])
def test_view_bound_percent(limits, sta_value, passed):
    bound = allowed(1e-12, limits["view_pct"], limits["view_floor_W"])
    assert check(sta_value, 1e-12, bound).passed is passed


def test_failed_reference_never_passes():
    assert not Check("tt", "v0", "x", "A=1", "total", 1e-12, float("nan"), 1e-12, "no screen").passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case(order):
    checks = [check(1.02e-10, 1e-10, 5e-12), check(1.04e-10, 1e-10, 5e-12),
              check(0.5e-12, 0.0, 1e-12)]
    assert worst(checks[::order]) is checks[1]


def test_worst_case_with_a_failed_reference():
    broken = Check("tt", "v2", "x", "A=1", "total", 1e-12, float("nan"), 1e-12, "no screen")
    assert worst([check(1.04e-10, 1e-10, 5e-12), broken]) is broken


# OPENSTA OUTPUT
ONE = ('[\n{\n  "name": "clkinvkapwr_2",\n  "leakage": 1.5e-12\n}\n,\n'
       '{\n  "name": "isobufsrc_4",\n  "leakage": 2.5e-12\n}\n]')


def output(*bodies):
    return "".join(f"UTDRIP BEGIN v{number}\n{body}\nUTDRIP END v{number}\n"
                   for number, body in enumerate(bodies))


def test_report_power_read():
    found = sta.parse(output(ONE, ONE), ["v0", "v1"], INSTANCES)
    assert found[("v1", "isobufsrc_4")] == 2.5e-12 and len(found) == 4


@pytest.mark.parametrize("text, message", [
    (output(ONE, ONE.replace('"isobufsrc_4"', '"other"')), "not a proof instance"),
    (output(ONE, ONE.split(",\n{")[0] + "\n]"), "no report_power figure for v1 isobufsrc_4"),
    ("Warning: proof.v line 3, module not found\n" + output(ONE, ONE), "not read"),
    (output(ONE, ONE.replace("2.5e-12", "-nan")), "JSON"),
    (output(ONE, ONE.replace("2.5e-12", "-2.5e-12")), "reads"),
    (output(ONE).replace("UTDRIP END v0\n", ""), "not closed"),
    (output(ONE), "no report_power figure for v1"),
])
def test_report_power_that_cannot_be_read(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.parse(text, ["v0", "v1"], INSTANCES)


# NETLIST AND VECTORS
def test_vectors_walk_every_state(config):
    netlist = design.read_netlist()
    design.check_netlist(netlist, config)
    cases = design.cases(netlist, design.read_vectors(netlist, config), config)
    legal = {cell.name: [{"A": a, "SLEEP": sleep} for a in (0, 1) for sleep in (0, 1)]
             for cell in config.cells if "SLEEP" in cell.isolation_enable}
    legal[CLKINV] = [{"A": 0}, {"A": 1}]
    legal["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"] = [{"A": 0}, {"A": 1}]
    legal[LATCH] = [{"D": d, "SLEEP_B": enable, "Q": q} for d in (0, 1) for enable in (0, 1)
                    for q in (0, 1) if not (enable and q != d)]
    design.check_coverage(cases, legal)
    with pytest.raises(design.DesignError, match="states no vector walks"):
        design.check_coverage([case for case in cases if case.vector != "v3"], legal)


def test_netlist_without_a_configured_cell_is_refused(config):
    with pytest.raises(design.DesignError, match="has 0 instances"):
        design.check_netlist(design.read_netlist(TWO), config)


@pytest.mark.parametrize("text, message", [
    ("vector,clkinvkapwr_2_A,isobufsrc_4_A\nv0,0,0\n", "not the inputs"),
    ("vector,clkinvkapwr_2_A,isobufsrc_4_A,isobufsrc_4_SLEEP\nv0,0,2,0\n", "0 or 1"),
    ("vector,clkinvkapwr_2_A,isobufsrc_4_A,isobufsrc_4_SLEEP\nv0,0,1\n", "one value per input"),
    ("vector,clkinvkapwr_2_A,isobufsrc_4_A,isobufsrc_4_SLEEP\n", "no vector"),
    ("port,clkinvkapwr_2_A\n", "first column"),
])
def test_garbled_vectors(config, tmp_path, text, message):
    path = tmp_path / "vectors.csv"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.read_vectors(design.read_netlist(TWO), config, path)


def test_shared_input_is_refused(config, tmp_path):
    text = design.NETLIST.read_text().replace(".SLEEP(isobufsrc_4_SLEEP)", ".SLEEP(isobufsrc_4_A)")
    path = tmp_path / "shared.v"
    path.write_text(text)
    with pytest.raises(design.DesignError):
        design.check_netlist(design.read_netlist(path), config)


# TWO LIBRARIES
def test_unmodified_reading_holds_every_instance_where_one_library_is_left_out(tmp_path):
    # ss with the section (isobufsrc_4) left out: the written library holds clkinvkapwr_2 alone,
    # and the reading of what report_power keeps comes from the characterisation library
    config = configuration.load(CASES / "writer.toml")
    corner = config.corner(CORNER)
    corner.release["section"].released, corner.release["section"].reason = False, "over 50%"
    writer.write_char(config, CORNER, tmp_path / "char", root=CASES)
    written = writer.merge(config, CORNER, "named", tmp_path / "char", tmp_path / "named.lib")
    assert ISOBUF not in written.read_text()
    char = writer.combine_char(config, corner, tmp_path / "char.lib", tmp_path / "char",
                               library_name=f"utdrip_proof_{CORNER}")
    figures = report_power(char, tmp_path, "unsplit")
    assert sorted({instance for _, instance in figures}) == INSTANCES
    assert all(value > 0 for value in figures.values())
    with pytest.raises(sta.StaError):
        report_power(written, tmp_path, "written")


def written_root(config, folder, libraries):
    """A build root holding the case libraries of ss written and merged."""
    writer.write_char(config, CORNER, folder / "char", root=CASES)
    for library in libraries:
        writer.merge(config, CORNER, library, folder / "char",
                     writer.written_path(config, library, CORNER, folder))
    return folder


def test_written_reading_takes_the_instances_of_its_own_cells(tmp_path):
    from utdrip.proof import written_designs
    config = configuration.load(CASES / "writer.toml")
    corner = config.corner(CORNER)
    root = written_root(config, tmp_path, ["named", "section"])
    found = written_designs(config, corner, TWO, TWO_VECTORS, design.read_netlist(TWO),
                            tmp_path / "proof", root)
    assert sorted(found) == ["named", "section"]
    assert found["named"].instances == ["clkinvkapwr_2"]
    assert found["section"].instances == ["isobufsrc_4"]
    assert found["named"].path.name == f"utdrip_lpflow_{CORNER}.lib"
    kept = design.read_netlist(found["named"].netlist)
    assert [instance.name for instance in kept.instances] == ["clkinvkapwr_2"]
    assert "isobufsrc_4_SLEEP" not in found["named"].vectors.read_text()
    figures = report_power_written(found["named"], tmp_path, "named")
    assert sorted(figures) == [(vector, "clkinvkapwr_2") for vector in VECTORS]


def test_written_reading_skips_a_library_left_out(tmp_path):
    from utdrip.proof import written_designs
    config = configuration.load(CASES / "writer.toml")
    corner = config.corner(CORNER)
    corner.release["section"].released, corner.release["section"].reason = False, "over 50%"
    root = written_root(config, tmp_path, ["named"])
    found = written_designs(config, corner, TWO, TWO_VECTORS, design.read_netlist(TWO),
                            tmp_path / "proof", root)
    assert list(found) == ["named"]


def test_written_reading_without_the_file_fails(tmp_path):
    from utdrip.proof import ProofError, written_designs
    config = configuration.load(CASES / "writer.toml")
    root = written_root(config, tmp_path, ["named"])
    with pytest.raises(ProofError, match=f"utdrip_lpflow_section_{CORNER}.lib is missing"):
        written_designs(config, config.corner(CORNER), TWO, TWO_VECTORS,
                        design.read_netlist(TWO), tmp_path / "proof", root)


def test_written_reading_with_none_of_its_cells_fails(tmp_path):
    from utdrip.proof import ProofError, written_designs
    config = configuration.load(CASES / "writer.toml")
    corner = config.corner(CORNER)
    corner.release["section"].released, corner.release["section"].reason = False, "over 50%"
    root = written_root(config, tmp_path, ["named"])
    netlist, vectors = design.leave_out(TWO, TWO_VECTORS, [CLKINV], tmp_path / "one")
    with pytest.raises(ProofError, match="holds none of its cells"):
        written_designs(config, corner, netlist, vectors, design.read_netlist(netlist),
                        tmp_path / "proof", root)


def test_hot_netlist_holds_the_cells_characterised_there(config):
    for corner in config.corners:
        chosen = config.design_of(corner)
        netlist = design.read_netlist(configuration.ROOT / chosen["netlist"])
        design.check_netlist(netlist, config, config.cells_at(corner))
        design.read_vectors(netlist, config, configuration.ROOT / chosen["vectors"])


def test_cells_left_out_leave_the_proof_netlist(config, tmp_path):
    corner = config.corner("ss_n40C_1v60")
    left = [cell.name for cell in config.cells_at(corner) if cell not in config.proved_at(corner)]
    assert sorted(left) == ["sky130_fd_sc_hd__lpflow_inputiso0n_1",
                            "sky130_fd_sc_hd__lpflow_inputiso0p_1"]
    netlist, vectors = design.leave_out(design.NETLIST, design.VECTORS, left, tmp_path)
    kept = design.read_netlist(netlist)
    design.check_netlist(kept, config, config.proved_at(corner))
    walked = design.read_vectors(kept, config, vectors)
    assert list(walked) == list(design.read_vectors(design.read_netlist(), config))
    assert "inputiso0n_1_SLEEP_B" not in vectors.read_text()
    assert len(kept.instances) == len(design.read_netlist().instances) - 2
    with pytest.raises(design.DesignError, match="has 0 instances"):
        design.check_netlist(kept, config, config.cells_at(corner))


def test_leaving_out_with_empty_vectors_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(design.DesignError, match="no header"):
        design.leave_out(design.NETLIST, empty, [ISOBUF], tmp_path / "out")


def test_netlist_with_a_cell_not_characterised_is_refused(config):
    with pytest.raises(design.DesignError, match="not characterised here"):
        design.check_netlist(design.read_netlist(), config, config.cells[:-1])


# UNMODIFIED LIBRARY
def test_unmodified_checks_ranked_apart():
    from utdrip.proof import report
    from utdrip.proof.bounds import UNMODIFIED
    total = Check(CORNER, "v0", "isobufsrc_4", "A=0", "total", 1e-12, 1e-12, 1e-12)
    unmodified = Check(CORNER, "v0", "isobufsrc_4", "A=0", UNMODIFIED, 3e-12, 1e-12, 1e-12)
    found = report.kinds([total, unmodified], [])
    assert found["instance"] == [total] and found["unmodified library"] == [unmodified]
    assert not unmodified.passed and total.passed


def test_written_checks_ranked_apart():
    from utdrip.proof import report
    from utdrip.proof.bounds import UNMODIFIED, WRITTEN
    total = Check(CORNER, "v0", "clkinvkapwr_2", "A=1", "total", 1e-12, 1e-12, 1e-12)
    char = Check(CORNER, "v0", "clkinvkapwr_2", "A=1", UNMODIFIED, 1e-12, 1e-12, 1e-12)
    written = Check(CORNER, "v0", "clkinvkapwr_2", "A=1", WRITTEN, 3e-12, 1e-12, 1e-12)
    found = report.kinds([total, char, written], [])
    assert found["instance"] == [total] and found["unmodified library"] == [char]
    assert found["written library"] == [written] and not written.passed


# ONE STATE PER SESSION
def test_alone_section_names_the_largest_and_every_reading_apart():
    from utdrip.proof import reference, report
    settings = {"kcl_pct": 0.5, "kcl_floor_A": 5e-16}
    close = reference.Agreement("isobufsrc_4", "A=0 SLEEP=1", "VPWR", 2e-12, 2.002e-12, 1.001e-14)
    apart = reference.Agreement("inputiso1p_1", "A=1 SLEEP=0", "total", 4e-14, 3e-14, 8e-16)
    same = reference.Agreement("clkinvkapwr_2", "A=0", "KAPWR", 1e-18, 1e-18, 8e-16)
    lines = report.alone_lines([close, apart, same], settings)
    assert "3 readings compared, 1 apart." in lines
    text = "\n".join(lines)
    assert "The largest relative difference was 0.25 (inputiso1p_1 (A=1 SLEEP=0) total" in text
    assert "largest absolute difference 1e-14 W (inputiso1p_1" in text
    assert "| inputiso1p_1 | A=1 SLEEP=0 | total | 4e-14 | 3e-14 | 1e-14 | 8e-16 | FAIL |" in text
    summary = report.alone_summary([close, apart, same])
    assert summary["apart"] == 1 and summary["relative"]["instance"] == "inputiso1p_1"
    assert summary["absolute"]["error_W"] == pytest.approx(1e-14, rel=1e-9, abs=0)
    assert "Every reading of the two agreed to the last printed digit." in \
        report.alone_lines([same], settings)


# A CELL WITH NO INPUT
DECAP_LIBRARY = '''library ("made_up") {
  leakage_power_unit : "1nW" ;
  default_cell_leakage_power : 0 ;
  cell ("made_up_decap") {
    area : 3.75 ;
    cell_leakage_power : 0.5 ;
    pg_pin ("VPWR") {
      pg_type : primary_power ;
    }
    pg_pin ("KAPWR") {
      pg_type : backup_power ;
    }
    leakage_power () {
%s      related_pg_pin : "KAPWR" ;
      value : 0.5 ;
    }
  }
}
'''


def test_view_of_a_cell_with_no_input():
    text = DECAP_LIBRARY % ""
    kapwr = views.build_view(text, "KAPWR", {"made_up_decap": ["1"]})
    vpwr = views.build_view(text, "VPWR", {"made_up_decap": ["1"]})
    assert "when" not in kapwr and "when" not in vpwr
    assert "value : 0.5" in kapwr and "value : 0.5" not in vpwr


def test_view_of_a_cell_with_no_input_refuses_a_when():
    with pytest.raises(views.ViewError, match="not legal"):
        views.build_view(DECAP_LIBRARY % '      when : "A" ;\n', "KAPWR", {"made_up_decap": ["1"]})


def test_instance_with_no_connection(tmp_path):
    path = tmp_path / "cells.v"
    path.write_text("module cells (a);\n  input a;\n"
                    "  sky130_fd_sc_hd__lpflow_decapkapwr_3 decap ();\n"
                    "  sky130_fd_sc_hd__lpflow_bleeder_1 bleeder (.SHORT(a));\nendmodule\n")
    found = design.read_netlist(path)
    assert [(item.name, item.nets) for item in found.instances] == [
        ("decap", {}), ("bleeder", {"SHORT": "a"})]
    path.write_text(path.read_text().replace("decap ()", "decap (a)"))
    with pytest.raises(design.DesignError, match="no named connection"):
        design.read_netlist(path)
