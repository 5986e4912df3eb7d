import pytest

from test_proof import char_library
from test_writer import CASES, CLKINV, GROUP
from utdrip import config as configuration
from utdrip.liberty import check


@pytest.fixture
def library(tmp_path):
    path, _ = char_library(configuration.load(CASES / "writer.toml"), tmp_path)
    return path


def test_written_library_is_consistent(library):
    assert check.check_library(library) == []


@pytest.mark.parametrize("least, greatest", [("A", "!A"), ("!A", "!A"), ("A", "A")])
def test_least_or_greatest_named_wrong(library, least, greatest):
    text = library.read_text()
    assert 'leakage_state_least : "!A" ;' in text and 'leakage_state_greatest : "A" ;' in text
    library.write_text(text.replace('leakage_state_least : "!A" ;', f'leakage_state_least : "{least}" ;')
                       .replace('leakage_state_greatest : "A" ;', f'leakage_state_greatest : "{greatest}" ;'))
    problems = check.check_library(library)
    wrong = [name for name, given, right in (("least", least, "!A"), ("greatest", greatest, "A"))
             if given != right]
    assert len(problems) == len(wrong)
    for name, problem in zip(wrong, problems):
        assert f"{CLKINV}: leakage_state_{name} is" in problem


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False)])
def test_cell_leakage_power_against_the_mean(library, factor, passes):
    text = library.read_text()
    start = text.index("cell_leakage_power : ", text.index(CLKINV)) + len("cell_leakage_power : ")
    end = text.index(" ;", start)
    cell = text[text.index(CLKINV):text.index("cell (", text.index(CLKINV))]
    values = [float(value) for _, _, value in GROUP.findall(cell)]
    mean = sum(values) / 2     # two states, one pin
    library.write_text(text[:start] + f"{mean * factor:.12g}" + text[end:])
    problems = check.check_library(library)
    assert (problems == []) is passes


def test_garbled_library_fails(library):
    library.write_text(library.read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(check.LibraryError):
        check.check_library(library)


def test_state_named_that_the_cell_lacks(library):
    text = library.read_text().replace('leakage_state_least : "!A" ;', 'leakage_state_least : "B" ;')
    library.write_text(text)
    assert "is no state of the cell" in check.check_library(library)[0]
