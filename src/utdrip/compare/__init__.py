import argparse
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

from .. import lowsupply, monitor, records
from ..config import REPORTS, ROOT, ConfigError, load
from ..liberty.kit import KitError, read_kit
from ..plots import write_plots
from . import disagreement, drive, labels, nologic, rails, shifters, twins
from .grade import blank, grade_corner
from .pgbooking import pg_findings, write_section
from .report import directions_section, lowsupply_section, not_run, plain_section, sample_lines, write_findings


def attach_monitor(rows, figures):
    """The monitor figures of every row's leaking device; a device the monitor lacks fails."""
    for row in rows:
        if blank(row["leaking_device"]):
            row["monitor"] = None
            continue
        key = (row["leaking_model"], float(row["leaking_w_um"]), float(row["leaking_l_um"]))
        if key not in figures:
            raise ValueError(f"{row['cell']} {row['state']}: the monitor has no {key[0]} "
                             f"W {key[1]:g} L {key[2]:g}")
        row["monitor"] = figures[key]


def reference_grade(config, grade, names, build):
    """The grading of the corner whose spread sizes the label search's noise, taken from the
    twin library where this one has no such corner."""
    name = config.grade["spread_corner"]
    if name == grade.corner:
        return grade
    if name not in [corner.name for corner in config.corners]:
        other = twins.twin_config(config)
        if other is None:
            raise ConfigError(f"spread corner {name} is neither a corner nor a twin's")
        return grade_corner(other, name, records.read_states(name, ROOT / config.twin_build),
                            read_kit(other.kit_liberty(name), [cell.name for cell in other.cells]))
    return grade_corner(config, name, records.read_states(name, build),
                        read_kit(config.kit_liberty(name), names))


def graded_pairs(grade):
    found = {}
    for row in grade.rows:
        # a total of 0 has no log ratio
        if row["digit"] is not None and row["total_W"] > 0:
            found.setdefault(row["cell"], []).append((row["total_W"], row["shipped_W"]))
    return found


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m utdrip.compare")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=REPORTS)
    parser.add_argument("--build", type=Path, default=records.BUILD)
    parser.add_argument("--plain", type=Path, default=records.BUILD / "plain",
                        help="build folder of the plain netlist study")
    options = parser.parse_args(argv)
    run = (" ".join(["python -m utdrip.compare"] + argv)
           + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))

    try:
        config = load()
        corner = config.corner(options.corner)
    except ConfigError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    # The plain netlist study is graded against the kit, so it runs only where the kit ships
    # a table.
    try:
        table = records.read_states(options.corner, options.build)
        plain_table = (records.read_states(options.corner, options.plain)
                       if options.corner in config.plain_corners() else None)
    except (FileNotFoundError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    try:
        names = [cell.name for cell in config.cells_at(corner)]
        kit = read_kit(config.kit_liberty(options.corner), names) if corner.shipped else None
        grade = grade_corner(config, options.corner, table, kit)
        attach_monitor(grade.rows, monitor.read_figures(options.corner, options.build))
        sections, plain, study, largest, strongest = [], None, None, None, None
        if kit is not None:
            findings = [finding for cell in config.cells_at(corner)
                        for finding in pg_findings(cell, grade.rows, kit[cell.name])]
            sections = [write_section(findings)]
            if plain_table is not None:
                ran = set(plain_table["cell"])
                missing = not_run(config, config.cells_at(corner), ran, "plain netlist study")
                plain = grade_corner(config, options.corner, plain_table, kit, cells=ran)
                sections.append(plain_section(grade, plain, sample_lines(config, missing)))
            elif config.plain_corners():
                sections.append(["## Plain netlist study", "",
                                 f"The plain netlist study runs at "
                                 f"{', '.join(config.plain_corners())} only, so it was not "
                                 f"run at this corner."])
            if grade.median_pct is not None and config.grade.get("spread_corner"):
                steps = disagreement.read_steps(options.build / "temperature" / "steps.csv")
                spread = labels.spread_of(graded_pairs(reference_grade(config, grade, names,
                                                                       options.build)))
                lines, study = disagreement.section(config, corner, grade, kit, steps,
                                                    sorted({key[0] for key in steps}), spread)
                sections.append(lines)
        same = shifters.section(config, corner, grade.rows)
        if same:
            sections.append(same)
        if kit is not None and config.spice:
            sections.append(shifters.kit_netlist_section(config, options.build))
        bare = nologic.section(config, corner, grade.rows, kit, options.build / "netlists")
        if bare:
            sections.append(bare)
        drawn = rails.section(config, corner, grade.rows, options.build / "netlists")
        if drawn:
            sections.append(drawn)
        scaled, strongest = drive.section(config, corner, grade.rows)
        if scaled:
            sections.append(scaled)
        paired, largest = twins.section(config, corner, grade.rows)
        if paired:
            sections.append(paired)
        if config.lowsupply.get("corner") == options.corner and lowsupply.shifters(config):
            rows, made = lowsupply.read_table(options.corner, options.build)
            missing = not_run(config, lowsupply.shifters(config), {row["cell"] for row in rows},
                              "low-supply study")
            sections.append(lowsupply_section(grade, rows, made, sample_lines(config, missing)))
        if (config.lowsupply.get("corner") == options.corner
                and lowsupply.directions(config, corner) and lowsupply.vpwrin_shifters(config)):
            rows, made = lowsupply.read_directions(options.corner, options.build)
            missing = not_run(config, lowsupply.vpwrin_shifters(config),
                              {row["cell"] for row in rows}, "VPWRIN study")
            sections.append(directions_section(grade, rows, made, sample_lines(config, missing)))
    except (ConfigError, KitError, ValueError, FileNotFoundError) as error:
        print(f"compare: {options.corner}: {error}", file=sys.stderr)
        return 1

    path = write_findings(
        options.out / f"findings_{grade.corner}.md", grade.corner, grade.rows, grade.median_pct,
        limit_pct=grade.limit_pct, uncovered=grade.uncovered, overlap=grade.overlap,
        means=grade.means, kit_path=grade.kit_path,
        states_path=records.states_path(options.corner, options.build), run=run,
        sections=sections, extrapolated=corner.extrapolated,
        libraries=library_table(config, corner, grade))
    plots = (write_plots(grade, options.out / "plots", list(config.libraries))
             if grade.median_pct is not None else [])
    summary = options.build / "compare" / f"{grade.corner}.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps({
        "corner": grade.corner, "shipped": corner.shipped, "median_pct": grade.median_pct,
        "limit_pct": grade.limit_pct, "within": grade.within,
        "graded": sum(row["digit"] is not None for row in grade.rows),
        "libraries": {name: library_summary(corner, found)
                      for name, found in (grade.libraries or {}).items()},
        "plain_median_pct": plain.median_pct if plain_table is not None else None,
        "study": study, "largest_twin_difference": largest,
        "drive_departure": strongest, "run": run}, indent=1))
    if kit is None:
        print(f"{grade.corner}: the kit ships no table, so no kit median applies, {path}")
        return 0
    for name, found in grade.libraries.items():
        if found.median_pct is None:
            print(f"{grade.corner}: library {name}: no kit median, {found.reason}")
        else:
            verdict = "within" if found.median_pct <= grade.limit_pct else "over"
            print(f"{grade.corner}: library {name}: kit median {found.median_pct:.1f}% "
                  f"({verdict} {grade.limit_pct:g}%)")
    print(f"{grade.corner}: {path}, {', '.join(plot.name for plot in plots) or 'no plot'}")
    return 0


def library_summary(corner, found):
    return {"median_pct": found.median_pct, "graded": found.graded, "built": found.built,
            "members": found.members, "reason": found.reason, "left_out": found.left_out,
            "released": corner.released(found.library),
            "cells": {cell: {"graded": graded, "median_pct": median}
                      for cell, (graded, median) in found.cells.items()}}


def library_table(config, corner, grade):
    """The findings' table of kit medians, a library a row, then each cell's own."""
    if not grade.libraries:
        return []
    limit = grade.limit_pct
    lines = ["## Kit median per library", "",
             "Each written library is graded and released on its own kit median, the median of "
             f"abs(e) over every graded cell-state of the cells it keeps here, held to {limit:g}%. "
             "A cell that the corner leaves out by name (a state that fails its screen, or a "
             "reference the proof can't solve) is graded but stays out of its library's median "
             "and file. A library with no cell built is not written. The cell medians are beside "
             "it, for reading only: a cell never moves between libraries, and none is left out "
             "to keep a median under the limit.", "",
             "| library | cells built | left out here | graded states | kit median | released here |",
             "| --- | ---: | ---: | ---: | --- | --- |"]
    for name, found in grade.libraries.items():
        median = (f"{found.median_pct:.1f}%" if found.median_pct is not None
                  else f"none, {found.reason}")
        state = "yes" if corner.released(name) else f"no, {corner.release[name].reason}"
        lines.append(f"| {name} | {len(found.built)} of {found.members} | {len(found.left_out)} "
                     f"| {found.graded} | {median} | {state} |")
    lines += ["", "| library | cell | graded states | cell median | note |",
              "| --- | --- | ---: | ---: | --- |"]
    for name, found in grade.libraries.items():
        for cell, (graded, median) in found.cells.items():
            text = "" if median is None else f"{median:.1f}%"
            short = cell.split("__", 1)[-1]
            note = (f"left out here: {corner.left_out.get(cell, corner.left_out.get(short, ''))}"
                    if cell in found.left_out else "")
            lines.append(f"| {name} | {short} | {graded} | {text} | {note} |")
    return lines

