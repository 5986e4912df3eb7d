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


# A CELL WITH NO INPUT
DECAP = '''
  cell ("made_up_decap") {
    area : 3.75 ;
    cell_leakage_power : %s ;
    pg_pin ("VPWR") {
      pg_type : primary_power ;
    }
    pg_pin ("KAPWR") {
      pg_type : backup_power ;
    }
    leakage_power () {
      related_pg_pin : "VPWR" ;
      value : 0 ;
    }
    leakage_power () {
%s      related_pg_pin : "KAPWR" ;
      value : 0.25 ;
    }
  }
'''


def with_decap(library, mean="0.25", when="", extra=""):
    text = library.read_text()
    end = text.rindex("}")
    cell = DECAP % (mean, when)
    if extra:
        cell = cell.replace("    area : 3.75 ;\n", f"    area : 3.75 ;\n{extra}")
    library.write_text(text[:end] + cell + text[end:])
    return check.check_library(library)


def test_cell_with_no_input_sums_its_groups(library):
    assert with_decap(library) == []


@pytest.mark.parametrize("mean", ["0.125", "0"])
def test_cell_with_no_input_against_its_sum(library, mean):
    assert "is not the mean of its states" in with_decap(library, mean=mean)[0]


def test_cell_with_no_input_names_no_state(library):
    found = with_decap(library, extra='    leakage_state_least : "1" ;\n')
    assert "leakage_state_least names a state of a cell with no input" in found[0]


def test_groups_with_and_without_when(library):
    found = with_decap(library, when='      when : "A" ;\n')
    assert "some leakage_power groups have a when and some have none" in found[0]


def test_group_without_when_in_a_cell_with_an_input(library):
    text = library.read_text()
    start = text.index('when : "', text.index(CLKINV))
    library.write_text(text[:start] + text[text.index("\n", start) + 1:])
    assert "a leakage_power group has no when" in check.check_library(library)[0]


@pytest.mark.parametrize("value, passes", [("0", True), ("-1e-173", False)])
def test_negative_leakage_fails(library, value, passes):
    # a decap's roundoff written with its sign
    text = library.read_text()
    end = text.rindex("}")
    cell = (DECAP % (value, "")).replace("value : 0.25 ;", f"value : {value} ;")
    library.write_text(text[:end] + cell + text[end:])
    problems = check.check_library(library)
    assert (problems == []) is passes
    if not passes:
        assert problems[0].endswith("made_up_decap: leakage_power on KAPWR is negative (-1e-173)")
