import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..config import REPORTS, SUPPLY_PINS
from . import labels
from .grade import parse_state
from .report import where

KELVIN = 273.15
BOOKING_PCT = 10.0
RAILS = SUPPLY_PINS + ("VPB",)
STEP_FIELDS = ("process", "cell", "state", "temperature_C", "status", "reason", "total_W")


class StudyError(ValueError):
    pass


# TEMPERATURE
def read_steps(path):
    """{(process, cell, state): [(C, W or None, reason)]} from the temperature study, cold first."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run 'make temperature' first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in STEP_FIELDS if name not in (reader.fieldnames or [])]
        if missing:
            raise StudyError(f"{path}: columns missing: {', '.join(missing)}")
        for number, row in enumerate(reader, 2):
            try:
                celsius = float(row["temperature_C"])
                if row["status"] == "pass":
                    watts = float(row["total_W"])
                    # 0 W is a state with no DC path in the models
                    if not (watts >= 0 and math.isfinite(watts)):
                        raise ValueError(watts)
                elif row["status"] == "reject":
                    watts = None
                else:
                    raise ValueError(row["status"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}:{number}: not a sweep step") from None
            key = (row["process"], row["cell"], row["state"])
            found.setdefault(key, []).append((celsius, watts, row["reason"]))
    if not found:
        raise StudyError(f"{path} holds no step")
    return {key: sorted(steps) for key, steps in found.items()}


def between(low, high, target):
    """Temperature (C) at which an Arrhenius line through two steps takes the target value."""
    (c1, w1), (c2, w2) = low, high
    x1, x2 = 1 / (c1 + KELVIN), 1 / (c2 + KELVIN)
    y1, y2 = math.log(w1), math.log(w2)
    x = x1 + (math.log(target) - y1) * (x2 - x1) / (y2 - y1)
    return 1 / x - KELVIN


def value_at(steps, celsius):
    """The sweep's figure at a temperature, Arrhenius-interpolated between its two steps."""
    points = [(c, w) for c, w, _ in steps]
    for (c1, w1), (c2, w2) in zip(points, points[1:]):
        if c1 <= celsius <= c2:
            if w1 is None or w2 is None:
                raise StudyError(f"no accepted step at {c1 if w1 is None else c2:g} C")
            if celsius in (c1, c2):
                return w1 if celsius == c1 else w2
            if w1 == 0 and w2 == 0:
                return 0.0
            if w1 == 0 or w2 == 0:
                raise StudyError(f"a step of 0 W beside a positive one between {c1:g} and "
                                 f"{c2:g} C")
            x = 1 / (celsius + KELVIN)
            x1, x2 = 1 / (c1 + KELVIN), 1 / (c2 + KELVIN)
            return math.exp(math.log(w1) + (x - x1) * (math.log(w2) - math.log(w1)) / (x2 - x1))
    raise StudyError(f"{celsius:g} C lies outside the sweep")


@dataclass
class Crossing:
    celsius: float | None
    reason: str           # why there is none, or how many crossings there were
    count: int = 0


def crossing(steps, shipped, near):
    """Where the sweep meets the shipped value; of several, the one nearest the corner."""
    lost = [f"{c:g} C ({reason})" if reason else f"{c:g} C" for c, w, reason in steps if w is None]
    if lost:
        return Crossing(None, f"no accepted step at {', '.join(lost)}")
    if not shipped > 0:
        raise StudyError(f"shipped value {shipped} is not positive")
    points = [(c, w) for c, w, _ in steps]
    if any(w == 0 for _, w in points):
        return Crossing(None, "a step of 0 W: no DC path in the models")
    found = []
    for low, high in zip(points, points[1:]):
        if low[1] == shipped:
            found.append(low[0])
        elif (low[1] - shipped) * (high[1] - shipped) < 0:
            found.append(between(low, high, shipped))
    if points[-1][1] == shipped:
        found.append(points[-1][0])
    if not found:
        side = "above" if points[0][1] > shipped else "below"
        return Crossing(None, f"meets nowhere from {points[0][0]:g} to {points[-1][0]:g} C "
                              f"(the model stays {side} the shipped value)")
    chosen = min(found, key=lambda celsius: abs(celsius - near))
    note = "" if len(found) == 1 else f"{len(found)} crossings, the nearest taken"
    return Crossing(chosen, note, len(found))


# BOOKING
def rail_shares(row, vdd):
    """W of each rail in a graded row: the supplies as booked, and VPB's own current at VDD."""
    shares = {pin: row[f"power_{pin}_W"] for pin in SUPPLY_PINS
              if row.get(f"power_{pin}_W") is not None}
    if row.get("current_VPB_A") is not None:
        shares["VPB"] = vdd * row["current_VPB_A"]
    return shares


def booking_match(total, shares, shipped, pct=BOOKING_PCT):
    """The rails whose share alone meets the shipped value within pct while the total does not."""
    if abs(total - shipped) <= pct / 100.0 * shipped:
        return []
    return [pin for pin, value in shares.items()
            if value > 0 and abs(value - shipped) <= pct / 100.0 * shipped]


# LABELS
def label_states(rows, cell):
    return [(parse_state(row["state"]), row["total_W"]) for row in rows
            if row["cell"] == cell and row["total_W"] is not None]


def median_error(pairs):
    return statistics.median(abs(100.0 * (measured - shipped) / shipped)
                             for measured, shipped in pairs)


# SECTION OF THE FINDINGS
def picowatts(value):
    return "" if value is None else f"{value * 1e12:.4g}"


def process_of(config, corner, processes):
    """The swept process with the corner's models and supply, or None."""
    for name in processes:
        process = config.corner(name)
        if process.models == corner.models and math.isclose(process.vdd, corner.vdd):
            return process
    return None


def temperature_part(config, corner, grade, steps, processes):
    process = process_of(config, corner, processes)
    if process is None:
        swept = ", ".join(f"{config.corner(name).models} at {config.corner(name).vdd:g} V"
                          for name in processes)
        return (["### Temperature", "",
                 f"No temperature sweep runs at {corner.models} and {corner.vdd:g} V, so no "
                 f"crossing temperature is read at this corner. The study sweeps {swept} "
                 f"({where(REPORTS / 'temperature.md')})."],
                {"states": 0, "met": 0, "not_swept": 0, "no_sweep": True})
    graded, unswept = [], []
    for row in grade.rows:
        if row["digit"] is None:
            continue
        if (process.name, row["cell"], row["state"]) in steps:
            graded.append(row)
        elif config.in_sample(row["cell"]):
            raise StudyError(f"the temperature study has no sweep of {row['cell']} {row['state']} "
                             f"at {process.models} {process.vdd:g} V")
        else:
            unswept.append(row)
    lines = ["### Temperature", "",
             f"The temperature at which each state's figure, swept at {process.models} and "
             f"{process.vdd:g} V ({where(REPORTS / 'temperature.md')}), meets the shipped value. "
             "Between two steps the sweep is read as an Arrhenius line, straight in ln P "
             "against 1/T. A graded state of a cell that the study did not sweep is listed as "
             "not swept, and such a cell must lie outside the study sample. "
             + config.sample_sentence(), "",
             "| cell | state | shipped | utdrip at the corner | meets at (C) | note |",
             "| --- | --- | ---: | ---: | ---: | --- |"]
    found, results = [], {}
    for row in unswept:
        lines.append(f"| {row['cell'].split('__', 1)[-1]} | {row['state']} "
                     f"| {picowatts(row['shipped_W'])} | {picowatts(row['total_W'])} | "
                     f"| not swept, not in the study sample |")
    for row in graded:
        key = (process.name, row["cell"], row["state"])
        result = crossing(steps[key], row["shipped_W"], corner.temp)
        results[(row["cell"], row["state"])] = result
        if result.celsius is not None:
            found.append(result.celsius)
        meets = "" if result.celsius is None else f"{result.celsius:.1f}"
        lines.append(f"| {row['cell'].split('__', 1)[-1]} | {row['state']} "
                     f"| {picowatts(row['shipped_W'])} | {picowatts(row['total_W'])} | {meets} "
                     f"| {result.reason} |")
    summary = {"states": len(graded), "met": len(found), "not_swept": len(unswept)}
    lines.append("")
    if unswept:
        lines.append(f"{len(unswept)} graded states of cells outside the study sample were not "
                     f"swept and are left out of the figures below.")
    if not found:
        lines.append("No state meets its shipped value between -40 and 175 C, so no "
                     "characterisation temperature explains the disagreement.")
        return lines, summary
    middle = statistics.median(found)
    quartiles = statistics.quantiles(found, n=4) if len(found) > 1 else [middle, middle, middle]
    pairs = []
    for row in graded:
        key = (process.name, row["cell"], row["state"])
        try:
            pairs.append((value_at(steps[key], middle), row["shipped_W"]))
        except StudyError:
            continue
    summary.update(median_C=middle, low_C=min(found), high_C=max(found),
                   quartiles_C=(quartiles[0], quartiles[2]),
                   median_pct=median_error(pairs) if pairs else None, taken=len(pairs))
    lines.append(f"{len(found)} of {len(graded)} states meet their shipped value, at a median "
                 f"of {middle:.1f} C against the corner's {corner.temp:g} C, spread from "
                 f"{min(found):.1f} to {max(found):.1f} C (quartiles {quartiles[0]:.1f} and "
                 f"{quartiles[2]:.1f} C).")
    if pairs:
        lines.append(f"Every state taken at {middle:.1f} C would give a kit median of "
                     f"{summary['median_pct']:.1f}% over {len(pairs)} states, against "
                     f"{grade.median_pct:.1f}% as measured.")
    return lines, summary


def label_part(config, grade, kit, spread):
    source = config.grade["spread_corner"]
    if source not in [corner.name for corner in config.corners]:
        source += " of the twin library"
    lines = ["### State labels", "",
             "Each cell's shipped groups relabelled by inverting one input, or by another order "
             "of its inputs, scored by the median of abs(log10(utdrip / shipped)) over the "
             "cell's states after the cell's common ratio is divided out. A relabelling is "
             "reported only when it beats the labels as shipped by more than the largest gain "
             f"that the same search finds in {labels.NULL_DRAWS} draws of correctly labelled "
             "data (the measured figures as shipped ones, at the cell's common ratio, with "
             f"seeded log-normal noise of {spread:.3f} decade, the spread at {source}). Scores "
             "and gains are in decades.", "",
             "| cell | as shipped | best relabelling | its score | gain | largest gain on right labels | reported | kit median with it (%) |",
             "| --- | ---: | --- | ---: | ---: | ---: | --- | ---: |"]
    reported = []
    for cell in dict.fromkeys(row["cell"] for row in grade.rows):
        # a total of 0 has no log ratio
        rows = [row for row in grade.rows if row["cell"] == cell and row["digit"] is not None
                and row["total_W"] > 0]
        states = label_states(rows, cell)
        if len(states) < 2:
            lines.append(f"| {cell.split('__', 1)[-1]} | | | | | | fewer than two graded states | |")
            continue
        pins = list(states[0][0])
        found = labels.search(states, kit[cell].groups, pins)
        chosen = labels.best(found)
        scale = statistics.median(total / row["shipped_W"] for (_, total), row in zip(states, rows))
        null = labels.null_gain(states, [row["when"] for row in rows], pins, spread, 1 / scale)
        gain = labels.gain(found)
        passed = chosen is not None and gain > null
        median = ""
        if passed:
            relabelling, = [item for item in labels.relabellings(pins) if item.name == chosen.name]
            pairs = []
            for row in grade.rows:
                if row["digit"] is None:
                    continue
                if row["cell"] != cell:
                    pairs.append((row["total_W"], row["shipped_W"]))
                    continue
                shipped = labels.shipped_at(kit[cell].groups,
                                            relabelling.apply(parse_state(row["state"])))
                pairs.append((row["total_W"], shipped))
            median = f"{median_error(pairs):.1f}"
            reported.append((cell, chosen.name, found[0].score, chosen.score, median))
        lines.append(f"| {cell.split('__', 1)[-1]} | {found[0].score:.3f} "
                     f"| {chosen.name if chosen else ''} | {'' if chosen is None else f'{chosen.score:.3f}'} "
                     f"| {gain:.3f} | {null:.3f} | {'yes' if passed else 'no'} | {median} |")
    lines.append("")
    if reported:
        lines += [f"- {cell.split('__', 1)[-1]}: {name} scores {after:.3f} against {before:.3f} "
                  f"as shipped; the kit median with it is {median}%."
                  for cell, name, before, after, median in reported]
    else:
        lines.append("No relabelling beats the labels as shipped by more than the search gains "
                     "on correctly labelled data.")
    return lines, {"reported": [(cell, name) for cell, name, *_ in reported]}


def booking_part(config, corner, grade):
    lines = ["### Booking", "",
             f"Whether a shipped cell-state equals one rail's share ({', '.join(SUPPLY_PINS)} or "
             f"VPB at VDD) within ±{BOOKING_PCT:g}% where the total does not.", ""]
    matches, pairs = [], []
    for row in grade.rows:
        if row["digit"] is None:
            continue
        shares = rail_shares(row, corner.vdd)
        rails = booking_match(row["total_W"], shares, row["shipped_W"])
        for pin in rails:
            matches.append((row, pin, shares[pin]))
        pairs.append((shares[rails[0]] if rails else row["total_W"], row["shipped_W"]))
    if not matches:
        lines.append("No shipped state equals a single rail's share within the band while its "
                     "total misses it.")
        return lines, {"matches": 0}
    lines += ["| cell | state | shipped | utdrip total | rail | its share | error against it (%) |",
              "| --- | --- | ---: | ---: | --- | ---: | ---: |"]
    for row, pin, share in matches:
        lines.append(f"| {row['cell'].split('__', 1)[-1]} | {row['state']} "
                     f"| {picowatts(row['shipped_W'])} | {picowatts(row['total_W'])} | {pin} "
                     f"| {picowatts(share)} | {100.0 * (share - row['shipped_W']) / row['shipped_W']:+.1f} |")
    median = median_error(pairs)
    lines += ["", f"{len(matches)} of {len(pairs)} graded states match one rail. Graded against "
                  f"that rail where one matches, the kit median would be {median:.1f}%, against "
                  f"{grade.median_pct:.1f}% as measured."]
    return lines, {"matches": len(matches), "median_pct": median}


def section(config, corner, grade, kit, steps, processes, spread):
    """The three explanations of the kit's disagreement at one corner, and their summary."""
    lines = ["## Why the shipped values differ", "",
             "Three explanations are tested from our own runs. None changes what is graded or "
             "released: the kit median above stands as measured."]
    temperature, first = temperature_part(config, corner, grade, steps, processes)
    relabelled, second = label_part(config, grade, kit, spread)
    booked, third = booking_part(config, corner, grade)
    lines += [""] + temperature + [""] + relabelled + [""] + booked
    return lines, {"temperature": first, "labels": second, "booking": third}
