import shutil
from pathlib import Path

import pytest

from utdrip import models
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
def simulator(config, tmp_path_factory):
    """The configuration with its FET-only model files generated under a folder of the tests."""
    # A missing simulator or model library fails the test rather than skipping it.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the simulation tests need it")
    if not Path(config.models).is_file():
        pytest.fail(f"sky130 models not found at {config.models}; set PDK_ROOT")
    folder = tmp_path_factory.mktemp("models")
    text = config.path.read_text()
    line = f'generated_models = "{config.generated}"'
    assert line in text
    path = folder / "utdrip.toml"
    path.write_text(text.replace(line, f'generated_models = "{folder}/{{corner}}.spice"'))
    found = load(path)
    needed = models.needed_models(found, NETLISTS)
    for corner in found.corners:
        models.generate(found.models, corner.models, needed, found.model_file(corner))
    return found
