import shutil
from pathlib import Path

import pytest

from utdrip.config import load

FIXTURES = Path(__file__).parent / "fixtures"
NETLISTS = FIXTURES / "netlists"
CASES = Path(__file__).parent / "cases"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: reads the installed kit Liberty under $PDK_ROOT")


@pytest.fixture(scope="session")
def config():
    return load()


@pytest.fixture(scope="session")
def simulator(config):
    # A missing simulator or model library fails the test rather than skipping it.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the simulation tests need it")
    if not Path(config.models).is_file():
        pytest.fail(f"sky130 models not found at {config.models}; set PDK_ROOT")
    return config
