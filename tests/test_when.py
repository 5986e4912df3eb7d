import itertools

import pytest

from utdrip.liberty.when import WhenError, evaluate, names, parse, state_when

PAIRS = list(itertools.product((0, 1), repeat=2))


def truth(text):
    return [evaluate(text, {"A": a, "B": b}) for a, b in PAIRS]


def test_operators():
    assert truth("!A") == [1, 1, 0, 0]
    assert truth("A'") == [1, 1, 0, 0]
    assert truth("A&B") == [0, 0, 0, 1]
    assert truth("A*B") == [0, 0, 0, 1]
    assert truth("A B") == [0, 0, 0, 1]
    assert truth("A|B") == [0, 1, 1, 1]
    assert truth("A+B") == [0, 1, 1, 1]
    assert truth("A^B") == [0, 1, 1, 0]
    assert truth("(A)") == [0, 0, 1, 1]
    assert truth("A&0") == [0, 0, 0, 0]
    assert truth("A|1") == [1, 1, 1, 1]
    assert truth("(A&B)'") == [1, 1, 1, 0]
    assert truth("!(A|B)") == [1, 0, 0, 0]
    assert truth("A !B") == [0, 0, 1, 0]


def test_precedence():
    values = {"A": 1, "B": 1, "C": 0}
    assert evaluate("B|A&C", values) == 1  # B | (A & C); (B | A) & C is 0
    assert evaluate("A^B&C", values) == 1  # A ^ (B & C); (A ^ B) & C is 0
    assert evaluate("A^C|A", values) == 1  # (A ^ C) | A; A ^ (C | A) is 0
    assert evaluate("A|C^A", values) == 1  # A | (C ^ A); (A | C) ^ A is 0
    assert evaluate("!A&B", {"A": 0, "B": 1}) == 1
    assert evaluate("!(A&B)", {"A": 0, "B": 1}) == 1
    assert evaluate("A'&B", {"A": 0, "B": 1}) == 1
    assert parse("!A&B|C") == ("or", ("and", ("not", ("name", "A")), ("name", "B")), ("name", "C"))


@pytest.mark.parametrize("text", ["A&", "(A", "A)", "", "   ", "A $ B", "!", "&A", "A(B)", "A||B", "2"])
def test_garbled(text):
    with pytest.raises(WhenError):
        evaluate(text, {"A": 1, "B": 0})


def test_unknown_name():
    with pytest.raises(WhenError, match="SLEEP"):
        evaluate("A&SLEEP", {"A": 1})


def test_names_and_state_when():
    assert names("!D&SLEEP_B&Q|D") == ["D", "SLEEP_B", "Q"]
    assert state_when({"SLEEP": 0, "A": 1}, ["A", "SLEEP"]) == "A&!SLEEP"
    with pytest.raises(WhenError):
        state_when({"A": 1, "B": 0}, ["A"])


def test_cell_with_no_input_has_a_constant_when():
    assert state_when({}, []) == "1"
    assert evaluate("1", {}) == 1
    with pytest.raises(WhenError, match="at least one pin"):
        state_when({}, ["A"])
