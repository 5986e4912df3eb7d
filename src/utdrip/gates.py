import argparse
import json
import re
import sys
from pathlib import Path

from .config import ROOT, load
from .records import BUILD

PENDING = ROOT / "signoff" / "pending"
SIGNOFF_CELLS = re.compile(r"\"(sky130_fd_sc_\w+?__\w+)\"")
GATE_PREFIX = "utdrip:gate:"


class GateError(Exception):
    pass


def read_pending(path=PENDING):
    if not Path(path).is_file():
        raise GateError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise GateError(f"{path}:{number}: a row needs a key and a reason")
        if parts[0] in rows:
            raise GateError(f"{path}:{number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def read_summary(corner, build=BUILD):
    path = Path(build) / "compare" / f"{corner}.json"
    if not path.is_file():
        raise GateError(f"{path} is missing; run 'make compare' first")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path} is not readable: {error}")
    for key in ("shipped", "median_pct", "limit_pct", "graded"):
        if key not in summary:
            raise GateError(f"{path} has no {key}")
    if summary["shipped"] and (summary["graded"] < 1) != (summary["median_pct"] is None):
        raise GateError(f"{path}: {summary['graded']} graded states and a median of "
                        f"{summary['median_pct']}")
    return summary


def limits_file(signoff_config):
    path = ROOT / signoff_config
    return path.with_name(path.name.replace(".toml", ".limits.toml"))


def specified_cells(path):
    cells = SIGNOFF_CELLS.findall(Path(path).read_text())
    if not cells:
        raise GateError(f"{path} names no cell")
    return cells


def left_out(corner, cell):
    short = cell.split("__", 1)[-1]
    return cell in corner.left_out or short in corner.left_out


def states_median(text, median):
    return re.search(rf"(?<![\d.]){re.escape(f'{median:.1f}')}%", text) is not None


def check(config, pending, summaries, specified):
    """Messages of every gate that fails; an empty list passes. specified: {signoff
    configuration: the cells its locked limits name}."""
    failures = []
    built = {cell.name for cell in config.cells}

    for key in pending:
        if key.startswith(GATE_PREFIX):
            failures.append(f"accuracy gate {key} stands on the pending list")

    for corner in config.corners:
        name = Path(config.signoff_of(corner)).stem
        summary = summaries[corner.name]
        median, limit = summary["median_pct"], summary["limit_pct"]
        row = f"{name}:liberty:{corner.name}/present"
        if summary["shipped"] != corner.shipped:
            failures.append(f"{corner.name} is {'' if corner.shipped else 'not '}set as shipped "
                            f"in the configuration, but its findings were made otherwise")
        elif not corner.shipped:
            if config.kit_liberty(corner.name).is_file():
                failures.append(f"{corner.name} is set as shipping no table, but the kit has "
                                f"{config.kit_liberty(corner.name)}")
            if row in pending:
                failures.append(f"{corner.name} is released and still stands as {row}")
        elif median is None:
            # the kit ships the corner, but no state of it can be graded
            if corner.released:
                failures.append(f"{corner.name} is released, but no cell-state can be graded "
                                f"there, so it has no kit median")
            elif row not in pending:
                failures.append(f"{corner.name} is left out and has no row {row}")
        elif corner.released:
            if median > limit:
                failures.append(f"{corner.name} is released but its kit median is {median:.1f}% "
                                f"(limit {limit:g}%)")
            if row in pending:
                failures.append(f"{corner.name} is released and still stands as {row}")
        else:
            if median <= limit:
                failures.append(f"{corner.name} is left out but its kit median is {median:.1f}%, "
                                f"within {limit:g}%: release it and remove {row}")
            if row not in pending:
                failures.append(f"{corner.name} is left out and has no row {row}")
            elif not states_median(pending[row], median):
                failures.append(f"{row} does not give the measured median {median:.1f}%")
            for cell in built:
                if f"{name}:liberty:{cell}/{corner.name}/present" in pending:
                    failures.append(f"{cell} at left-out {corner.name} needs no row of its own")

        for cell in specified[config.signoff_of(corner)]:
            key = f"{name}:liberty:{cell}/{corner.name}/present"
            leave = cell not in built or left_out(corner, cell)
            if corner.released and leave and key not in pending:
                failures.append(f"{cell} is not in the {corner.name} library and has no row {key}")
            if corner.released and not leave and key in pending:
                failures.append(f"{cell} is in the {corner.name} library but stands as {key}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip gates")
    parser.add_argument("--config", default=None)
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    config = load(args.config)
    try:
        pending = read_pending(args.pending)
        summaries = {corner.name: read_summary(corner.name, args.build) for corner in config.corners}
        specified = {path: specified_cells(limits_file(path))
                     for path in {config.signoff_of(corner) for corner in config.corners}}
        failures = check(config, pending, summaries, specified)
    except GateError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for corner in config.corners:
        summary = summaries[corner.name]
        state = "released" if corner.released else "left out"
        if not summary["shipped"]:
            print(f"gates: {corner.name} no shipped table, no kit median ({state})")
        elif summary["median_pct"] is None:
            print(f"gates: {corner.name} no cell-state graded, no kit median ({state})")
        else:
            print(f"gates: {corner.name} kit median {summary['median_pct']:.1f}% ({state})")
    for failure in failures:
        print(f"gates: FAIL {failure}")
    print(f"gates: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
