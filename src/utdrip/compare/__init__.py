import argparse
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

from .. import lowsupply, monitor, records
from ..config import REPORTS, ROOT, ConfigError, load
from ..liberty.kit import KitError, read_kit
from ..plots import write_plots
from . import disagreement, labels, twins
from .grade import blank, grade_corner
from .pgbooking import pg_findings, write_section
from .report import lowsupply_section, plain_section, write_findings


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
        if row["digit"] is not None:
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
                       if corner.shipped and config.spice else None)
    except (FileNotFoundError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    try:
        names = [cell.name for cell in config.cells]
        kit = read_kit(config.kit_liberty(options.corner), names) if corner.shipped else None
        grade = grade_corner(config, options.corner, table, kit)
        attach_monitor(grade.rows, monitor.read_figures(options.corner, options.build))
        sections, plain, study, largest = [], None, None, None
        if kit is not None:
            findings = [finding for cell in config.cells
                        for finding in pg_findings(cell, grade.rows, kit[cell.name])]
            sections = [write_section(findings)]
            if plain_table is not None:
                plain = grade_corner(config, options.corner, plain_table, kit)
                sections.append(plain_section(grade, plain))
            if grade.median_pct is not None and config.grade.get("spread_corner"):
                steps = disagreement.read_steps(options.build / "temperature" / "steps.csv")
                spread = labels.spread_of(graded_pairs(reference_grade(config, grade, names,
                                                                       options.build)))
                lines, study = disagreement.section(config, corner, grade, kit, steps,
                                                    sorted({key[0] for key in steps}), spread)
                sections.append(lines)
        paired, largest = twins.section(config, corner, grade.rows)
        if paired:
            sections.append(paired)
        if config.lowsupply.get("corner") == options.corner and lowsupply.shifters(config):
            rows, made = lowsupply.read_table(options.corner, options.build)
            sections.append(lowsupply_section(grade, rows, made))
    except (ConfigError, KitError, ValueError, FileNotFoundError) as error:
        print(f"compare: {options.corner}: {error}", file=sys.stderr)
        return 1

    path = write_findings(
        options.out / f"findings_{grade.corner}.md", grade.corner, grade.rows, grade.median_pct,
        limit_pct=grade.limit_pct, uncovered=grade.uncovered, overlap=grade.overlap,
        means=grade.means, kit_path=grade.kit_path,
        states_path=records.states_path(options.corner, options.build), run=run,
        sections=sections, extrapolated=corner.extrapolated)
    plots = write_plots(grade, options.out / "plots") if grade.median_pct is not None else []
    summary = options.build / "compare" / f"{grade.corner}.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps({
        "corner": grade.corner, "shipped": corner.shipped, "median_pct": grade.median_pct,
        "limit_pct": grade.limit_pct, "within": grade.within,
        "graded": sum(row["digit"] is not None for row in grade.rows),
        "plain_median_pct": plain.median_pct if plain_table is not None else None,
        "study": study, "largest_twin_difference": largest, "run": run}, indent=1))
    if kit is None:
        print(f"{grade.corner}: the kit ships no table, so no kit median applies, {path}")
        return 0
    if grade.median_pct is None:
        print(f"{grade.corner}: no cell-state can be graded, so there is no kit median, {path}")
        return 0
    verdict = "within" if grade.within else "over"
    print(f"{grade.corner}: kit median {grade.median_pct:.1f}% ({verdict} {grade.limit_pct:g}%), "
          f"{path}, {', '.join(plot.name for plot in plots)}")
    return 0

