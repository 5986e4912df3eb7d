import math

import pytest

from utdrip.compare import labels
from utdrip.compare.labels import AS_SHIPPED, Found, Group, best, gain, null_gain, score, search

PINS = ["A", "SLEEP"]
STATES = [{"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 0}, {"A": 1, "SLEEP": 1}]
WHENS = ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
# a made-up isolation cell whose states lie far apart
MEASURED = [11.0e-12, 0.4e-12, 4.3e-12, 1.6e-12]


def groups(values, whens=WHENS):
    return [Group(when, value) for when, value in zip(whens, values)]


def states(values=MEASURED):
    return list(zip(STATES, values))


def test_score_by_hand():
    # ratios 1, 2 and 8: logs 0, 0.301, 0.903 about their median 0.301
    pairs = [(1.0, 1.0), (2.0, 1.0), (8.0, 1.0)]
    assert score(pairs) == pytest.approx(math.log10(2), rel=1e-12, abs=0)
    assert score([(14.0 * u, s) for u, s in pairs]) == pytest.approx(score(pairs), rel=1e-12, abs=0)


@pytest.mark.parametrize("pairs", [[(1.0, 1.0)], [(1.0, 0.0), (1.0, 1.0)], [(math.nan, 1.0), (1.0, 1.0)]])
def test_score_refuses_what_it_cannot_read(pairs):
    with pytest.raises(ValueError):
        score(pairs)


def test_relabellings_of_two_inputs():
    names = [item.name for item in labels.relabellings(PINS)]
    assert names == [AS_SHIPPED, "A inverted", "SLEEP inverted", "A from SLEEP, SLEEP from A"]
    swapped = labels.relabellings(PINS)[3]
    assert swapped.apply({"A": 1, "SLEEP": 0}) == {"A": 0, "SLEEP": 1}
    assert labels.relabellings(PINS)[1].apply({"A": 1, "SLEEP": 0, "Q": 1}) == {"A": 0, "SLEEP": 0, "Q": 1}


def test_inverted_labels_are_found():
    # the shipped groups carry the figures of the other level of A, at 14 times
    inverted = [MEASURED[2], MEASURED[3], MEASURED[0], MEASURED[1]]
    found = search(states(), groups([14 * value for value in inverted]), PINS)
    assert found[0].name == AS_SHIPPED and found[0].score > 0.4
    chosen = best(found)
    assert chosen.name == "A inverted" and chosen.score == pytest.approx(0.0, abs=1e-12)
    spread = 0.05
    assert gain(found) > null_gain(states(), WHENS, PINS, spread, 14.0)


@pytest.mark.parametrize("scale", [1.0, 14.0])
def test_right_labels_give_nothing(scale):
    found = search(states(), groups([scale * value for value in MEASURED]), PINS)
    assert found[0].score == pytest.approx(0.0, abs=1e-12)
    assert gain(found) <= 0.0


def test_scale_alone_makes_no_relabelling():
    # the signed error cannot fall below -100%, so a scale of 14 favoured an inverted A
    found = search(states(), groups([14 * value for value in MEASURED]), PINS)
    assert gain(found) <= null_gain(states(), WHENS, PINS, 0.05, 14.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_of_unequal_scores_in_both_orders(order):
    found = [Found(AS_SHIPPED, 0.5, 4)] + [Found("A inverted", 0.2, 4),
                                           Found("SLEEP inverted", 0.1, 4)][::order]
    assert best(found).name == "SLEEP inverted"
    assert gain(found) == pytest.approx(0.4, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_ties_go_to_the_first_in_order(order):
    tied = [Found("A inverted", 0.2, 4), Found("SLEEP inverted", 0.2, 4)][::order]
    assert best([Found(AS_SHIPPED, 0.5, 4)] + tied) is tied[0]


def test_labels_as_shipped_must_cover_every_state():
    with pytest.raises(ValueError, match="as shipped"):
        search(states(), groups(MEASURED[:3], WHENS[:3]), PINS)


def test_null_gain_is_seeded():
    first = null_gain(states(), WHENS, PINS, 0.3, 14.0)
    assert first == null_gain(states(), WHENS, PINS, 0.3, 14.0) > 0.0
    assert null_gain(states(), WHENS, PINS, 0.0, 14.0) == 0.0
    with pytest.raises(ValueError):
        null_gain(states(), WHENS, PINS, -0.1, 14.0)


def test_spread_by_hand():
    # residuals about each cell's median: 0.1 and 0.1, then 0.15, 0.05, 0.05 and 3.05 for a
    # state the kit gets wholly wrong; their median abs is 0.1, and the outlier does not move it
    pairs = {"cell": [(1.0, 1.0), (10 ** 0.2, 1.0)], "lone": [(3.0, 1.0)],
             "wide": [(10 ** 0.1, 1.0), (1.0, 1.0), (10 ** 3.2, 1.0), (10 ** 0.2, 1.0)]}
    assert labels.spread_of(pairs) == pytest.approx(1.4826 * 0.1, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        labels.spread_of({"lone": [(3.0, 1.0)]})
