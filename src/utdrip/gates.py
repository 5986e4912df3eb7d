import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from .config import ROOT, load
from .liberty.writer import written_path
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
    for key in ("shipped", "limit_pct", "libraries"):
        if key not in summary:
            raise GateError(f"{path} has no {key}")
    for library, found in summary["libraries"].items():
        for key in ("median_pct", "graded", "cells"):
            if key not in found:
                raise GateError(f"{path}: library {library} has no {key}")
        if (found["graded"] < 1) != (found["median_pct"] is None):
            raise GateError(f"{path}: library {library} has {found['graded']} graded states and "
                            f"a median of {found['median_pct']}")
    return summary


def signoff_libs(path):
    """{corner: the lib list of its [[corner]] entry} of a signoff configuration."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"{path}: {error}")
    return {entry["name"]: list(entry.get("lib", [])) for entry in data.get("corner", [])}


def limits_file(signoff_config):
    path = ROOT / signoff_config
    return path.with_name(path.name.replace(".toml", ".limits.toml"))


def specified_cells(path):
    cells = SIGNOFF_CELLS.findall(Path(path).read_text())
    if not cells:
        raise GateError(f"{path} names no cell")
    return cells




def states_median(text, median):
    return re.search(rf"(?<![\d.]){re.escape(f'{median:.1f}')}%", text) is not None


def judged(config, corner):
    """{signoff configuration: the libraries it judges at a corner}, in configuration order."""
    found = {}
    for library, path in config.signoff_configs(corner).items():
        found.setdefault(path, []).append(library)
    return found


def check(config, pending, summaries, specified):
    """Messages of every gate that fails; an empty list passes. specified: {signoff
    configuration: the cells its locked limits name}."""
    failures = []
    built = {cell.name for cell in config.cells}

    for key in pending:
        if key.startswith(GATE_PREFIX):
            failures.append(f"accuracy gate {key} stands on the pending list")

    for corner in config.corners:
        summary = summaries[corner.name]
        if summary["shipped"] != corner.shipped:
            failures.append(f"{corner.name} is {'' if corner.shipped else 'not '}set as shipped "
                            f"in the configuration, but its findings were made otherwise")
            continue
        if corner.shipped:
            failures += release_faults(config, corner, summary)
        elif config.kit_liberty(corner.name).is_file():
            failures.append(f"{corner.name} is set as shipping no table, but the kit has "
                            f"{config.kit_liberty(corner.name)}")
        for path, libraries in judged(config, corner).items():
            failures += judged_faults(config, corner, summary, pending, path, libraries,
                                      specified[path], built)
    return failures


def judged_faults(config, corner, summary, pending, path, libraries, specified, built):
    """The rows of one signoff configuration at a corner: the corner's own where none of its
    libraries is released there, else one for each cell of its locked list not written."""
    failures = []
    name = Path(path).stem
    row = f"{name}:liberty:{corner.name}/present"
    if not any(corner.released(library) for library in libraries):
        if row not in pending:
            failures.append(f"{corner.name} is left out and has no row {row}")
        else:
            for library in libraries:
                median = summary["libraries"].get(library, {}).get("median_pct")
                if median is not None and not states_median(pending[row], median):
                    failures.append(f"{row} does not give the measured median {median:.1f}% "
                                    f"of library {library}")
        for cell in built:
            if f"{name}:liberty:{cell}/{corner.name}/present" in pending:
                failures.append(f"{cell} at left-out {corner.name} needs no row of its own")
        return failures

    if row in pending:
        failures.append(f"{corner.name} is released and still stands as {row}")
    for cell in specified:
        key = f"{name}:liberty:{cell}/{corner.name}/present"
        written = cell in built and written_at(config, corner, cell)
        if not written and key not in pending:
            failures.append(f"{cell} is not in the {corner.name} libraries and has no row "
                            f"{key}")
        elif written and key in pending:
            failures.append(f"{cell} is in the {corner.name} libraries but stands as {key}")
        elif not written and cell in built and not corner.leaves_out(cell):
            failures += cell_row_faults(config, corner, summary, cell, key, pending[key])
    return failures


def written_at(config, corner, cell):
    library = config.library_of(cell).name
    return corner.released(library) and not corner.leaves_out(cell)


def release_faults(config, corner, summary):
    """The release decision of each library at a shipped corner against its kit median."""
    failures = []
    limit = summary["limit_pct"]
    for library, entry in corner.release.items():
        found = summary["libraries"].get(library)
        if found is None:
            failures.append(f"the {corner.name} findings give no kit median for library "
                            f"{library}")
            continue
        median = found["median_pct"]
        if not config.built(library):
            continue
        if median is None:
            if entry.released:
                failures.append(f"library {library} is released at {corner.name}, but no "
                                f"cell-state of it can be graded there, so it has no kit median")
        elif entry.released and median > limit:
            failures.append(f"library {library} is released at {corner.name} but its kit median "
                            f"is {median:.1f}% (limit {limit:g}%)")
        elif not entry.released and median <= limit:
            failures.append(f"library {library} is left out at {corner.name} but its kit median "
                            f"is {median:.1f}%, within {limit:g}%: release it and remove its rows")
    return failures


def cell_row_faults(config, corner, summary, cell, key, reason):
    """A built cell of a left-out library: its row gives the library's median and its own."""
    library = config.library_of(cell).name
    found = summary["libraries"].get(library, {})
    failures = []
    median = found.get("median_pct")
    if median is not None and not states_median(reason, median):
        failures.append(f"{key} does not give the measured median {median:.1f}% of library "
                        f"{library}")
    own = found.get("cells", {}).get(cell, {}).get("median_pct")
    if own is not None and not states_median(reason, own):
        failures.append(f"{key} does not give the cell's own median {own:.1f}%")
    return failures


def signoff_faults(config, listed, build=BUILD, root=ROOT):
    """Each signoff [[corner]] lib list against the libraries it judges released there, by
    file name."""
    failures = []
    for corner in config.corners:
        for path, libraries in judged(config, corner).items():
            names = listed[path].get(corner.name, [])
            wanted = [written_path(config, library, corner, build) for library in libraries
                      if corner.released(library)]
            wanted_names = [str(Path(file).relative_to(root)) for file in wanted]
            for entry in names:
                if any(mark in entry for mark in "*?["):
                    failures.append(f"{path} names {entry} at {corner.name} by a glob, which "
                                    f"stops the whole liberty check when it matches nothing")
                elif entry not in wanted_names:
                    failures.append(f"{path} names {entry} at {corner.name}, which is no "
                                    f"library released there")
            for entry, file in zip(wanted_names, wanted):
                if entry not in names:
                    failures.append(f"{path} does not name {entry}, released at {corner.name}")
                elif not Path(file).is_file():
                    failures.append(f"{entry}, named by {path}, is missing; run 'make lib'")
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
        paths = sorted({path for corner in config.corners
                        for path in config.signoff_configs(corner).values()})
        specified = {path: specified_cells(limits_file(path)) for path in paths}
        listed = {path: signoff_libs(ROOT / path) for path in paths}
        failures = check(config, pending, summaries, specified)
        failures += signoff_faults(config, listed, Path(args.build).resolve())
    except GateError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for corner in config.corners:
        summary = summaries[corner.name]
        for library in corner.release:
            state = "released" if corner.released(library) else "left out"
            found = summary["libraries"].get(library, {})
            if not summary["shipped"]:
                figure = "no shipped table, no kit median"
            elif not config.built(library):
                figure = "no cell built"
            elif found.get("median_pct") is None:
                figure = "no cell-state graded, no kit median"
            else:
                figure = f"kit median {found['median_pct']:.1f}%"
            print(f"gates: {corner.name} {library}: {figure} ({state})")
    for failure in failures:
        print(f"gates: FAIL {failure}")
    print(f"gates: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
