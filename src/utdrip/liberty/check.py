import argparse
import math
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ..records import BUILD

MEAN_RELATIVE = 1e-6     # values carry seven significant digits


class LibraryError(Exception):
    pass


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def check_cell(cell):
    """What in one cell group disagrees with its own leakage groups."""
    name = text_of(cell.args[0])
    inputs = [pin for pin in cell.get_groups("pin")
              if text_of(pin.get_attribute("direction")) == "input"]
    totals, bare = {}, 0
    for group in cell.get_groups("leakage_power"):
        when = group.get_attribute("when")
        if when is None and inputs:
            return [f"{name}: a leakage_power group has no when"]
        bare += when is None
        key = "" if when is None else text_of(when)
        totals[key] = totals.get(key, 0.0) + float(group["value"])
    if not totals:
        return [f"{name}: no leakage_power group"]
    # OpenSTA reads a negative leakage without a warning
    negative = [f"{name}: leakage_power on {text_of(group.get_attribute('related_pg_pin'))} "
                f"is negative ({float(group['value']):.4g})"
                for group in cell.get_groups("leakage_power") if float(group["value"]) < 0]
    if negative:
        return negative
    if bare and len(totals) > 1:
        return [f"{name}: some leakage_power groups have a when and some have none"]
    problems = []
    # a cell with no input has one state, and no state to name as least or greatest
    picks = [] if bare else [("leakage_state_least", min), ("leakage_state_greatest", max)]
    for attribute in ("leakage_state_least", "leakage_state_greatest"):
        if bare and cell.get_attribute(attribute) is not None:
            problems.append(f"{name}: {attribute} names a state of a cell with no input")
    for attribute, pick in picks:
        named = cell.get_attribute(attribute)
        if named is None:
            problems.append(f"{name}: no {attribute}")
            continue
        named = text_of(named)
        if named not in totals:
            problems.append(f"{name}: {attribute} {named} is no state of the cell")
        elif totals[named] != pick(totals.values()):
            problems.append(f"{name}: {attribute} is {named} at {totals[named]:.7g}, but "
                            f"{pick(totals, key=totals.get)} is at {pick(totals.values()):.7g}")
    mean = cell.get_attribute("cell_leakage_power")
    expected = statistics.fmean(totals.values())
    if mean is None:
        problems.append(f"{name}: no cell_leakage_power")
    elif not math.isclose(float(mean), expected, rel_tol=MEAN_RELATIVE, abs_tol=0.0):
        problems.append(f"{name}: cell_leakage_power {float(mean):.7g} is not the mean of its "
                        f"states {expected:.7g}")
    return problems


def check_library(path):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibraryError(f"{path} is not read as Liberty ({error})") from None
    cells = library.get_groups("cell")
    if not cells:
        raise LibraryError(f"{path} holds no cell")
    return [f"{path.name}: {problem}" for cell in cells for problem in check_cell(cell)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip libcheck")
    parser.add_argument("paths", nargs="*", type=Path)
    args = parser.parse_args(argv)
    paths = args.paths or sorted(BUILD.glob("char/*/*.lib")) + sorted(BUILD.glob("lib/*/*.lib"))
    if not paths:
        print("libcheck: no library under build/char or build/lib; run 'make lib' first",
              file=sys.stderr)
        return 1
    problems = []
    try:
        for path in paths:
            problems += check_library(path)
    except (LibraryError, OSError) as error:
        print(f"libcheck: FAIL {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"libcheck: FAIL {problem}")
    print(f"libcheck: {len(paths)} libraries, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
