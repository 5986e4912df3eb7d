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
