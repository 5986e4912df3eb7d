import pytest

from utdrip.config import ConfigError, load


def test_kit_not_installed():
    with pytest.raises(ConfigError, match=r"kit nokit .*is not installed"):
        load(kit="nokit")
