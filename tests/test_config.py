import pytest

from utdrip.config import CONFIG, ROOT, ConfigError, agreement_faults, load, loosest_reltol


def tables(split_pct=0.1, range_pct=2.0, reltol=1e-4, kcl_pct=0.5, reference_reltol=1e-4):
    return {"screen": {"split_pct": split_pct, "range_pct": range_pct},
            "solver": {"reltol": reltol},
            "reference": {"kcl_pct": kcl_pct, "reltol": reference_reltol}}


# TEN TIMES RELTOL
@pytest.mark.parametrize("reltol, refused", [
    (0.99e-4, False),
    (1e-4, False),          # exactly ten times
    (1.01e-4, True),
])
def test_split_bound_against_reltol(reltol, refused):
    faults = agreement_faults(tables(reltol=reltol))
    assert bool(faults) is refused
    if refused:
        assert faults == [f"[screen] split_pct = 0.1% is under 10 times [solver] reltol = "
                          f"{reltol:g}, so it would judge the solver's tolerance; tighten "
                          f"reltol to 0.0001 or less"]


@pytest.mark.parametrize("kcl_pct, refused", [(0.101, False), (0.1, False), (0.099, True)])
def test_kcl_bound_against_reference_reltol(kcl_pct, refused):
    faults = agreement_faults(tables(kcl_pct=kcl_pct))
    assert bool(faults) is refused
    assert all("[reference] kcl_pct" in fault and "[reference] reltol = 0.0001" in fault
               for fault in faults)


def test_bound_and_reltol_swapped():
    # 0.1% against 1e-4 passes; the same two figures the other way round, a bound of
    # 0.01% against reltol 1e-3, is refused
    assert agreement_faults(tables(split_pct=0.1, reltol=1e-4)) == []
    faults = agreement_faults(tables(split_pct=0.01, reltol=1e-3))
    assert len(faults) == 1
    assert "split_pct = 0.01%" in faults[0] and "reltol = 0.001," in faults[0]


def test_each_bound_judges_its_own_runs():
    # a loose reference reltol does not touch the screen, and the reverse
    assert [fault.split(" =")[0] for fault in agreement_faults(tables(reference_reltol=1e-3))] \
        == ["[reference] kcl_pct"]
    assert [fault.split(" =")[0] for fault in agreement_faults(tables(reltol=3e-3))] \
        == ["[screen] split_pct", "[screen] range_pct"]


def test_bound_without_reltol_fails():
    data = tables()
    del data["reference"]["reltol"]
    assert agreement_faults(data) == [
        "[reference] kcl_pct judges runs of [reference], which gives no reltol"]


def test_loosest_reltol():
    assert loosest_reltol(tables(), "solver") == 1e-4
    assert loosest_reltol(tables(range_pct=0.05), "solver") == 5e-5
    assert loosest_reltol(tables(), "reference") == 5e-4
    assert loosest_reltol({"screen": {}}, "solver") is None


# THE LOADER
@pytest.mark.parametrize("name", ["utdrip.toml", "utdrip-hdll.toml"])
def test_loader_refuses_reltol_at_the_bound(tmp_path, name):
    text = (ROOT / name).read_text()
    assert text.count("reltol = 1e-4") == 2
    path = tmp_path / name
    path.write_text(text.replace("reltol = 1e-4", "reltol = 1e-3", 1))
    with pytest.raises(ConfigError, match=r"split_pct = 0.1% is under 10 times \[solver\] "
                                          r"reltol = 0.001"):
        load(path)
    path.write_text(text)
    assert load(path).solver["reltol"] == 1e-4


def test_project_configurations_keep_the_rule():
    assert load(CONFIG).reference["reltol"] == 1e-4
    assert load(ROOT / "utdrip-hdll.toml").reference["reltol"] == 1e-4


# LIBRARIES
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def rewritten(tmp_path, old, new, name="utdrip.toml"):
    text = (ROOT / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_project_libraries_partition_the_lock():
    config = load(CONFIG)
    named, section = config.libraries["named"].cells, config.libraries["section"].cells
    assert len(named) == 6 and len(section) == 28
    assert sorted(cell.name for cell in config.built("named")) == sorted(named)
    assert [cell.name for cell in config.built("section")] == [
        cell.name for cell in config.cells if cell.name not in named]
    assert config.written_name("section", "ss_n40C_1v60") == "utdrip_lpflow_section_ss_n40C_1v60"
    hdll = load(ROOT / "utdrip-hdll.toml")
    assert len(hdll.libraries["named"].cells) == 2 and len(hdll.libraries["section"].cells) == 7


def test_cell_in_both_libraries_is_refused(tmp_path):
    path = rewritten(tmp_path, 'signoff = "signoff/lpflow-section.toml"\ncells = [\n',
                     f'signoff = "signoff/lpflow-section.toml"\ncells = [\n  "{ISOBUF}",\n')
    with pytest.raises(ConfigError, match=f"{ISOBUF} is listed in library named and in section"):
        load(path)


def test_cell_in_neither_library_is_refused(tmp_path):
    path = rewritten(tmp_path, f'  "{CLKINV}",\n', "")
    with pytest.raises(ConfigError, match=f"{CLKINV} is listed in no library"):
        load(path)


def test_library_with_no_cell_is_refused(tmp_path):
    text = (ROOT / "utdrip.toml").read_text()
    head = 'signoff = "signoff/lpflow-section.toml"\ncells = ['
    start = text.index(head)
    end = text.index("]", start)
    path = tmp_path / "utdrip.toml"
    path.write_text(text[:start] + head + text[end:])
    with pytest.raises(ConfigError, match="library section lists no cell"):
        load(path)


def test_library_with_no_cell_built_is_never_released(tmp_path):
    # the hdll configuration without the [[cell]] entries of its section twins
    text = (ROOT / "utdrip-hdll.toml").read_text()
    first = text.index('[[cell]]\nname = "sky130_fd_sc_hdll__isobufsrc_1"')
    text = text[:first].replace('  "sky130_fd_sc_hdll__isobufsrc_1",\n]\n\n# CORNERS', ']\n\n# CORNERS')
    text = "\n".join(line for line in text.splitlines() if not line.startswith("left_out")) + "\n"
    release = text[text.index("release.section", text.index('name = "tt_025C_1v80"')):]
    release = release[:release.index("\n")]
    path = tmp_path / "utdrip-hdll.toml"
    path.write_text(text.replace(release, "release.section = {released = false, reason = \"none built\"}"))
    load(path)
    path.write_text(text.replace(release, "release.section = {released = true}", 1))
    with pytest.raises(ConfigError, match="section is released at tt_025C_1v80, but none"):
        load(path)


@pytest.mark.parametrize("old, new, words", [
    ('release.section = {released = false, median_pct = 96.6, run = "make compare, 2026-12-21", reason = "kit median 96.6% over the 50% limit"}\n#',
     'release.section = {released = false}\n#', "needs a reason"),
    ('release.named = {released = true}\nrelease.section', 'release.other = {released = true}\nrelease.section',
     "releases other, which is no library"),
    ('release.named = {released = true}\nrelease.section = {released = false, median_pct = 96.6',
     'released = true\nrelease.section = {released = false, median_pct = 96.6', "decided per library"),
])
def test_release_entries_refused(tmp_path, old, new, words):
    with pytest.raises(ConfigError, match=words):
        load(rewritten(tmp_path, old, new))


def test_hot_corners_characterise_the_named_library_alone():
    config = load(CONFIG)
    for corner in config.corners:
        if corner.extrapolated:
            assert list(corner.release) == ["named"]
            assert config.design_of(corner)["netlist"] == "proof/hot_cells.v"
        else:
            assert list(corner.release) == ["named", "section"]
            assert config.design_of(corner)["netlist"] == "proof/lpflow_cells.v"
