import pytest

from utdrip.config import CONFIG, ROOT, ConfigError, load, parse_corner, shipped_corners

KIT_CORNERS = {
    "tt_025C_1v80", "tt_100C_1v80",
    "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60",
    "ss_n40C_1v76", "ss_100C_1v40", "ss_100C_1v60",
    "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95", "ff_100C_1v65",
    "ff_100C_1v95",
}


@pytest.mark.parametrize("name, parsed", [
    ("ss_n40C_1v28", ("ss", -40.0, 1.28)),
    ("tt_025C_1v80", ("tt", 25.0, 1.8)),
    ("ff_100C_1v95", ("ff", 100.0, 1.95)),
    ("ff_n40C_1v56", ("ff", -40.0, 1.56)),
    ("tt_150C_1v80", ("tt", 150.0, 1.8)),
])
def test_corner_name_parsed(name, parsed):
    assert parse_corner(name) == parsed


@pytest.mark.parametrize("name", ["ss_n40_1v28", "ss_n40C_1.28", "xx_025C_1v80", "tt_025C_1v8",
                                  "tt_025C_1v80_ccsnoise", "", "tt_-40C_1v80"])
def test_garbled_corner_name_fails(name):
    with pytest.raises(ConfigError, match="no corner name"):
        parse_corner(name)


@pytest.mark.kit
def test_kit_ships_sixteen_hd_corners():
    config = load(CONFIG)
    found = shipped_corners(config.liberty, config.kit, config.library)
    assert set(found) == KIT_CORNERS


def test_wrong_kit_has_no_corners():
    with pytest.raises(ConfigError, match="kit nokit ships no Liberty folder"):
        shipped_corners("$PDK_ROOT/{kit}/libs.ref/{library}/lib/{library}__{corner}.lib",
                        "nokit", "sky130_fd_sc_hd")


def test_configured_corners_are_the_kit_and_hot_ones():
    config = load(CONFIG)
    shipped = {corner.name for corner in config.corners if corner.shipped}
    assert shipped == KIT_CORNERS
    for corner in config.corners:
        assert (corner.models, corner.temp, corner.vdd) == parse_corner(corner.name)


def rewritten(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "utdrip.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_corner_whose_shipped_file_is_missing_fails(tmp_path):
    # a made-up supply that the kit ships no table for
    path = rewritten(tmp_path, 'name = "ss_n40C_1v28"', 'name = "ss_n40C_1v29"')
    with pytest.raises(ConfigError, match=r"ss_n40C_1v29 is set as shipped, but the kit has no "
                                          r".*sky130_fd_sc_hd__ss_n40C_1v29\.lib"):
        load(path)


def test_corner_whose_settings_disagree_with_its_name_fails(tmp_path):
    path = rewritten(tmp_path, 'name = "ss_n40C_1v28"\n', 'name = "ss_n40C_1v28"\nvdd = 1.35\n')
    with pytest.raises(ConfigError, match="ss_n40C_1v28 sets vdd = 1.35, but its name gives 1.28"):
        load(path)


def test_garbled_corner_in_the_configuration_fails(tmp_path):
    path = rewritten(tmp_path, 'name = "ss_n40C_1v28"', 'name = "ss_n40_1v28"')
    with pytest.raises(ConfigError, match="'ss_n40_1v28' is no corner name"):
        load(path)


def test_wrong_kit_fails_with_the_new_corners():
    with pytest.raises(ConfigError, match=r"kit nokit .*is not installed"):
        load(CONFIG, kit="nokit")


def test_hdll_corners_parsed():
    config = load(ROOT / "utdrip-hdll.toml")
    assert [(corner.models, corner.temp, corner.vdd) for corner in config.corners] == [
        parse_corner(corner.name) for corner in config.corners]


def test_plain_study_keeps_its_three_corners():
    config = load(CONFIG)
    assert config.plain_corners() == ["tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"]
    assert load(ROOT / "utdrip-hdll.toml").plain_corners() == []


def test_plain_study_refuses_a_corner_with_no_shipped_table(tmp_path):
    path = rewritten(tmp_path, 'corners = ["tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"]',
                     'corners = ["tt_025C_1v80", "tt_150C_1v80"]')
    with pytest.raises(ConfigError, match="tt_150C_1v80, which has no shipped table"):
        load(path).plain_corners()


def test_plain_study_without_corners_fails(tmp_path):
    path = rewritten(tmp_path, 'corners = ["tt_025C_1v80", "ss_n40C_1v60", "ff_100C_1v95"]'
                               '     # the plain-netlist study', '')
    with pytest.raises(ConfigError, match="names no \\[plain\\] corners"):
        load(path).plain_corners()
