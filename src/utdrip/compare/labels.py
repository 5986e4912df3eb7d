import itertools
import math
import statistics
from dataclasses import dataclass

import numpy as np

from .grade import match

NULL_DRAWS = 200
NULL_SEED = 20261220
AS_SHIPPED = "as shipped"


@dataclass
class Relabelling:
    name: str
    source: dict         # pin: (pin its level is read from, inverted)

    def apply(self, assign):
        return {pin: assign[source] ^ int(inverted) for pin, (source, inverted)
                in self.source.items()} | {pin: level for pin, level in assign.items()
                                           if pin not in self.source}


@dataclass
class Found:
    name: str
    score: float         # decades
    pairs: int


def relabellings(pins):
    """The labels as shipped, each input inverted alone, and every other order of the inputs."""
    pins = list(pins)
    found = [Relabelling(AS_SHIPPED, {pin: (pin, False) for pin in pins})]
    found += [Relabelling(f"{pin} inverted", {other: (other, other == pin) for other in pins})
              for pin in pins]
    for order in itertools.permutations(pins):
        if list(order) != pins:
            name = ", ".join(f"{pin} from {source}" for pin, source in zip(pins, order)
                             if pin != source)
            found.append(Relabelling(name, {pin: (source, False) for pin, source in zip(pins, order)}))
    return found


def score(pairs):
    """Median abs(log10(measured / shipped)) after the cell's common ratio is divided out."""
    if len(pairs) < 2:
        raise ValueError("a label score needs at least two states")
    logs = []
    for measured, shipped in pairs:
        if not (measured > 0 and shipped > 0 and math.isfinite(measured) and math.isfinite(shipped)):
            raise ValueError(f"cannot score {measured} against {shipped}")
        logs.append(math.log10(measured / shipped))
    common = statistics.median(logs)
    return statistics.median(abs(value - common) for value in logs)


def shipped_at(groups, assign):
    """The shipped power of the state a label names, or None where no single group holds."""
    hits, twice = match(groups, assign)
    if not hits or twice:
        return None
    return sum(group.power_W for group in hits)


def search(states, groups, pins):
    """states: [(assign, measured W)]; every relabelling that reads a shipped value for each
    state, scored, the labels as shipped first."""
    found = []
    for relabelling in relabellings(pins):
        pairs = [(measured, shipped_at(groups, relabelling.apply(assign)))
                 for assign, measured in states]
        if any(shipped is None for _, shipped in pairs):
            continue
        found.append(Found(relabelling.name, score(pairs), len(pairs)))
    if not found or found[0].name != AS_SHIPPED:
        raise ValueError("the labels as shipped do not name a shipped value for every state")
    return found


def best(found):
    """The relabelling with the least score other than the labels as shipped; the first of equals."""
    others = [item for item in found if item.name != AS_SHIPPED]
    if not others:
        return None
    chosen = others[0]
    for item in others[1:]:
        if item.score < chosen.score:
            chosen = item
    return chosen


def gain(found):
    other = best(found)
    return 0.0 if other is None else found[0].score - other.score


@dataclass
class Group:
    when: str
    power_W: float
    related_pg_pin: str = None


def null_gain(states, whens, pins, spread, scale, draws=NULL_DRAWS, seed=NULL_SEED):
    """The largest gain the search finds on correctly labelled data: the measured figures as
    the shipped ones, scaled, with seeded log-normal noise of the given spread (decades)."""
    if spread < 0 or not math.isfinite(spread) or not scale > 0:
        raise ValueError(f"noise spread {spread} and scale {scale} are not usable")
    generator = np.random.default_rng(seed)
    largest = 0.0
    for _ in range(draws):
        noise = generator.normal(0.0, spread, len(states))
        groups = [Group(when, measured * scale * 10 ** shift)
                  for (_, measured), when, shift in zip(states, whens, noise)]
        largest = max(largest, gain(search(states, groups, pins)))
    return largest


MAD_TO_SIGMA = 1.4826   # a normal distribution's standard deviation over its median abs deviation


def spread_of(pairs_by_cell):
    """The spread (decades) of log10(measured / shipped) about each cell's common ratio over
    every state of every cell, taken robustly from the median abs residual. A plain standard
    deviation would be set by the few states the kit gets wholly wrong (0.84 decade at ss
    against 0.33), and noise that large makes a mislabelling look like chance."""
    residuals = []
    for pairs in pairs_by_cell.values():
        if len(pairs) < 2:
            continue
        logs = [math.log10(measured / shipped) for measured, shipped in pairs]
        common = statistics.median(logs)
        residuals += [value - common for value in logs]
    if len(residuals) < 2:
        raise ValueError("no spread without two graded states of one cell")
    return MAD_TO_SIGMA * statistics.median(abs(value) for value in residuals)
