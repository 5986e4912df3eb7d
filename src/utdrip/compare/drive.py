import math
import re

from .report import picowatts, short

SIZE = re.compile(r"^(?P<base>.+)_(?P<size>\d+)$")


def families(names):
    """{base: [(drive, cell)]} of the cells built at two or more drive strengths, weakest first."""
    found = {}
    for name in names:
        match = SIZE.match(short(name))
        if match:
            found.setdefault(match["base"], []).append((int(match["size"]), name))
    return {base: sorted(sizes) for base, sizes in found.items() if len(sizes) > 1}


def ratios(values):
    """Each figure over the first (the weakest drive's); None where either is missing or not
    positive."""
    first = values[0]
    if first is None or not first > 0:
        return [None] * len(values)
    return [None if value is None or not value > 0 else value / first for value in values]


def falls(values):
    """The pairs of neighbouring drives whose figure falls as the drive grows."""
    known = [(index, value) for index, value in enumerate(values) if value is not None]
    return [(low, high) for (low, a), (high, b) in zip(known, known[1:]) if b < a]


def departure(ours, shipped):
    """The largest abs(log10) of our ratio over the kit's, and where; None where none pairs."""
    found = [(abs(math.log10(mine / theirs)), index)
             for index, (mine, theirs) in enumerate(zip(ours, shipped))
             if mine is not None and theirs is not None]
    return max(found) if found else None


def ratio_text(value):
    return "" if value is None else f"{value:.3g}"


def section(config, corner, rows):
    """Each state's leakage against drive strength, ours and shipped, as a ratio to the weakest
    drive of the family; (lines, summary), or (None, None) with no family of two drives."""
    built = [cell.name for cell in config.cells_at(corner)]
    groups = families(built)
    if not groups:
        return None, None
    by_key = {(row["cell"], row["state"]): row for row in rows}
    lines = ["## Drive strength", "",
             "Each state's leakage at every drive strength of a family, ours and shipped, with "
             "its ratio to the weakest drive built. Powers in pW. A figure that falls as the "
             "drive grows is named below the table.", "",
             "| family | state | drive | ours | ours / weakest | shipped | shipped / weakest |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    notes, largest, each = [], None, {}
    for base, sizes in groups.items():
        states = list(dict.fromkeys(row["state"] for row in rows if row["cell"] == sizes[0][1]))
        for state in states:
            found = [by_key.get((cell, state)) for _, cell in sizes]
            if any(row is None for row in found):
                missing = [short(cell) for (_, cell), row in zip(sizes, found) if row is None]
                raise ValueError(f"drive strength: {', '.join(missing)} has no state {state}")
            ours = [row["total_W"] for row in found]
            shipped = [row["shipped_W"] for row in found]
            mine, theirs = ratios(ours), ratios(shipped)
            for (drive, _), value, ratio, kit, kit_ratio in zip(sizes, ours, mine, shipped, theirs):
                lines.append(f"| {base} | {state} | {drive} | {picowatts(value)} "
                             f"| {ratio_text(ratio)} | {picowatts(kit)} | {ratio_text(kit_ratio)} |")
            for label, values in (("ours", ours), ("shipped", shipped)):
                for low, high in falls(values):
                    notes.append(f"- {base} {state}, {label}: _{sizes[high][0]} "
                                 f"({picowatts(values[high])} pW) under _{sizes[low][0]} "
                                 f"({picowatts(values[low])} pW).")
            worst = departure(mine, theirs)
            if worst is not None and (base not in each or worst[0] > each[base]["decades"]):
                each[base] = {"family": base, "state": state, "drive": sizes[worst[1]][0],
                              "decades": worst[0], "ours": mine[worst[1]],
                              "shipped": theirs[worst[1]]}
    for found in each.values():
        if largest is None or found["decades"] > largest["decades"]:
            largest = found
    lines.append("")
    if notes:
        lines += ["Not monotonic in drive strength:", ""] + notes
    else:
        lines.append("Every figure, ours and shipped, grows or holds as the drive grows.")
    if largest is not None:
        lines += ["", f"The largest departure from the kit's scaling is {largest['family']} "
                      f"{largest['state']} at _{largest['drive']}: {largest['ours']:.3g} times "
                      f"the weakest drive here against {largest['shipped']:.3g} shipped "
                      f"({largest['decades']:.2f} decade).", "",
                  "| family | state | drive | ours / weakest | shipped / weakest | departure (decade) |",
                  "| --- | --- | ---: | ---: | ---: | ---: |"]
        lines += [f"| {found['family']} | {found['state']} | {found['drive']} "
                  f"| {found['ours']:.3g} | {found['shipped']:.3g} | {found['decades']:.2f} |"
                  for found in each.values()]
    return lines, largest
