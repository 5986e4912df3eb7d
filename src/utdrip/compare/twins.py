import math
import re
from pathlib import Path

from .. import records
from ..config import ROOT, load
from .report import picowatts, short

FACTOR = 2.0


def twin_config(config):
    if not config.twin_config:
        return None
    return load(ROOT / config.twin_config)


def lacking(config, twins):
    """The cells of the twin library that have no cell of this library's LEF."""
    lef = Path(config.lef).read_text()
    found = []
    for cell in twins.cells:
        base = short(cell.name).removeprefix("lpflow_")
        if not re.search(rf"^MACRO {re.escape(config.library)}__(lpflow_)?{re.escape(base)}\s*$",
                         lef, re.M):
            found.append(cell.name)
    return found


def device(row):
    if not row.get("leaking_device") or not isinstance(row["leaking_device"], str):
        return ""
    return (f"{row['leaking_device']} {row['leaking_model'].split('__')[-1]} "
            f"{float(row['leaking_w_um']):g}/{float(row['leaking_l_um']):g}")


def difference(row, other):
    """What sets the leaking device here apart from the twin's: model, W and L."""
    if not device(row) or not device(other):
        return "no leaking device named"
    parts = []
    if row["leaking_model"] != other["leaking_model"]:
        parts.append(f"{row['leaking_model'].split('__')[-1]} against "
                     f"{other['leaking_model'].split('__')[-1]}")
    for key, label in (("leaking_w_um", "W"), ("leaking_l_um", "L")):
        here, there = float(row[key]), float(other[key])
        if not math.isclose(here, there, rel_tol=1e-9):
            parts.append(f"{label} {here:g} against {there:g} um")
    return ", ".join(parts) if parts else "the same model and size"


def section(config, corner, rows):
    """Each cell beside its twin, state by state, at a corner both kits ship; (lines, summary)."""
    twins = twin_config(config)
    if twins is None:
        return None, None
    names = [corner.name for corner in twins.corners]
    if corner.name not in names or not math.isclose(twins.corner(corner.name).vdd, corner.vdd):
        return None, None
    table = records.read_states(corner.name, ROOT / config.twin_build)
    theirs = {(row["cell"], row["state"]): row for row in table.to_dict("records")}
    lines = ["## Twins in the other library", "",
             f"Each cell beside its twin of {twins.library}, state by state, both measured here "
             f"from their own extracted layouts at {corner.name}, so a difference is a layout "
             f"difference. Powers in pW. Where the two differ by more than a factor of "
             f"{FACTOR:g}, the last column says what sets their leaking devices apart.", "",
             "| cell | twin | state | here | twin | here / twin | leaking device here | leaking device of the twin | differs in |",
             "| --- | --- | --- | ---: | ---: | ---: | --- | --- | --- |"]
    largest = None
    for cell in config.cells:
        if not cell.twin:
            continue
        for row in rows:
            if row["cell"] != cell.name:
                continue
            other = theirs.get((cell.twin, row["state"]))
            if other is None:
                raise ValueError(f"{cell.twin} has no state {row['state']} at {corner.name}")
            ratio, differs = "", ""
            if row["total_W"] and other["status"] == "pass":
                value = row["total_W"] / float(other["total_W"])
                ratio = f"{value:.3g}"
                if abs(math.log10(value)) > math.log10(FACTOR):
                    differs = difference(row, other)
                if largest is None or abs(math.log10(value)) > abs(math.log10(largest[0])):
                    largest = (value, cell.name, row["state"], device(row), device(other))
            lines.append(f"| {short(cell.name)} | {short(cell.twin)} | {row['state']} "
                         f"| {picowatts(row['total_W'])} "
                         f"| {picowatts(float(other['total_W']) if other['status'] == 'pass' else None)} "
                         f"| {ratio} | {device(row)} | {device(other)} | {differs} |")
    none = lacking(config, twins)
    if none:
        lines += ["", f"The other cells of {twins.library} have no twin here: "
                      f"{', '.join(short(name) for name in none)} (no such macro in "
                      f"{Path(config.lef).name})."]
    if largest is not None:
        value, cell, state, here, there = largest
        lines += ["", f"The largest difference is {short(cell)} {state}, {value:.3g} times its "
                      f"twin (leaking device {here} here, {there} in the twin)."]
    return lines, largest
