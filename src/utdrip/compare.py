import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import records
from .config import ROOT, SUPPLY_PINS, ConfigError, load, pdk_root
from .liberty.kit import KitError, read_kit
from .liberty.when import evaluate, parse

BANDS = (0.10, 0.30, 0.50, 0.70)  # wafer-map code, TE04
POWER_COLUMNS = [f"power_{pin}_W" for pin in SUPPLY_PINS]


@dataclass
class Grade:
    corner: str
    kit_path: Path
    rows: list
    median_pct: float
    limit_pct: float
    within: bool
    uncovered: dict
    overlap: dict
    means: dict


# DIGIT CODE
def digit(measured, shipped):
    if not (math.isfinite(measured) and math.isfinite(shipped)):
        raise ValueError(f"cannot grade {measured} against {shipped}")
    if shipped <= 0:
        raise ValueError(f"shipped value {shipped} is not positive")
    error = (measured - shipped) / shipped
    size = abs(error)
    for band, limit in enumerate(BANDS):
        if size <= limit or math.isclose(size, limit, rel_tol=1e-9):
            break
    else:
        band = len(BANDS)
    return 5 - band if error < 0 else 5 + band


def kit_median(errors_pct):
    errors = [abs(float(error)) for error in errors_pct]
    if not errors:
        raise ValueError("no graded state, so there is no kit median")
    if not all(math.isfinite(error) for error in errors):
        raise ValueError("kit median over a non-finite error")
    return statistics.median(errors)


# STATE MATCHING
def parse_state(text):
    assign = {}
    for term in str(text).split():
        name, _, level = term.partition("=")
        if not name or level not in ("0", "1") or name in assign:
            raise ValueError(f"state '{text}' is not written as PIN=0 PIN=1 ...")
        assign[name] = int(level)
    if not assign:
        raise ValueError("empty state")
    return assign


def match(groups, assign):
    hits = [group for group in groups if evaluate(group.when, assign)]
    pins = [group.related_pg_pin for group in hits]
    overlap = len(set(pins)) < len(pins) or (None in pins and len(pins) > 1)
    return hits, overlap


def blank(value):
    return value is None or (isinstance(value, float) and math.isnan(value)) or value == ""


def unresolved_mark(value):
    if blank(value) or value is False or value == 0 or str(value).lower() in ("false", "0"):
        return ""
    return "yes" if value is True else str(value)


# GRADING
def grade_corner(config, corner_name, states_table, kit):
    corner = config.corner(corner_name)
    limit = float(config.grade["kit_median_max_pct"])
    table = states_table
    if table.empty:
        raise ValueError(f"state table for {corner.name} has no rows")
    strays = sorted(set(table["corner"]) - {corner.name})
    if strays:
        raise ValueError(f"state table for {corner.name} holds rows of {', '.join(map(str, strays))}")
    cells = [config.cell(name) for name in dict.fromkeys(table["cell"])]
    missing = [cell.name for cell in config.cells if cell not in cells]
    if missing:
        raise ValueError(f"state table for {corner.name} has no rows for {', '.join(missing)}")

    rows, uncovered, overlap, means = [], {}, {}, {}
    for cell in config.cells:
        shipped_cell = kit[cell.name]
        for group in shipped_cell.groups:
            parse(group.when)
        uncovered[cell.name], overlap[cell.name] = [], []
        measured = []

        for record in table[table["cell"] == cell.name].to_dict("records"):
            assign = parse_state(record["state"])
            if not evaluate(record["when"], assign):
                raise ValueError(f"{cell.name}: when '{record['when']}' does not hold for state {record['state']}")
            hits, twice = match(shipped_cell.groups, assign)
            if not hits:
                uncovered[cell.name].append(record["state"])
            if twice:
                overlap[cell.name].append(record["state"])

            row = {
                "cell": cell.name, "state": record["state"], "when": record["when"],
                "status": record["status"], "reason": record["reason"], "total_W": None, "shipped_W": None,
                "shipped_when": " ; ".join(group.when for group in hits),
                "error_pct": None, "digit": None,
                "leaking_device": record["leaking_device"], "leaking_model": record["leaking_model"],
                "leaking_w_um": record["leaking_w_um"], "leaking_l_um": record["leaking_l_um"],
                "unresolved": unresolved_mark(record["unresolved"])}
            row.update(dict.fromkeys(POWER_COLUMNS))

            if record["status"] == "pass":
                total = float(record["total_W"])
                if not math.isfinite(total):
                    raise ValueError(f"{cell.name} {record['state']}: total_W is missing")
                row["total_W"] = total
                measured.append(total)
                for column, pin in zip(POWER_COLUMNS, SUPPLY_PINS):
                    if pin in cell.pg_types:
                        if blank(record[column]):
                            raise ValueError(f"{cell.name} {record['state']}: {column} is missing")
                        row[column] = float(record[column])
                    elif not blank(record[column]) and float(record[column]) != 0:
                        raise ValueError(f"{cell.name} {record['state']}: {column} is booked but the cell has no {pin}")
                if hits and not twice:
                    shipped = sum(group.power_W for group in hits)
                    row["shipped_W"] = shipped
                    row["error_pct"] = 100.0 * (total - shipped) / shipped
                    row["digit"] = digit(total, shipped)
            rows.append(row)

        by_when = {}
        for group in shipped_cell.groups:
            by_when[group.when] = by_when.get(group.when, 0.0) + group.power_W
        all_pass = len(measured) == int((table["cell"] == cell.name).sum())
        means[cell.name] = {
            "cell_leakage_W": shipped_cell.cell_leakage_W,
            "shipped_mean_W": statistics.fmean(by_when.values()),
            "measured_mean_W": statistics.fmean(measured) if all_pass else None}

    median = kit_median([row["error_pct"] for row in rows if row["digit"] is not None])
    return Grade(corner=corner.name, kit_path=kit.path, rows=rows, median_pct=median,
                 limit_pct=limit, within=median <= limit, uncovered=uncovered,
                 overlap=overlap, means=means)


# FINDINGS REPORT
def picowatts(value):
    if value is None:
        return ""
    value = float(f"{value * 1e12:.4g}")
    if value == 0:
        return "0"
    places = 3 - math.floor(math.log10(abs(value)))
    return f"{value:.{places}f}" if places > 0 else f"{value:.0f}"


def short(name):
    return name.split("__", 1)[-1]


def device(row):
    if blank(row["leaking_device"]):
        return ""
    return (f"{row['leaking_device']} {row['leaking_model']} "
            f"{float(row['leaking_w_um']):g}/{float(row['leaking_l_um']):g}")


def where(path):
    path = Path(path)
    for base, label in ((ROOT, ""), (pdk_root(), "$PDK_ROOT/")):
        if path.is_relative_to(base):
            return label + str(path.relative_to(base))
    return str(path)


def write_findings(path, corner, rows, median, *, limit_pct, uncovered, overlap, means, kit_path, states_path, run, sections=()):
    graded = [row for row in rows if row["digit"] is not None]
    verdict = "within" if median <= limit_pct else "over"
    lines = [
        f"# Leakage findings at {corner}", "",
        f"Run: `{run}`", "",
        f"We grade the state leakage measured in ngspice ({where(states_path)}) against "
        f"the shipped Liberty {where(kit_path)}. The error is e = (utdrip − shipped) / shipped, and "
        f"the digit is the wafer-map code of TE04 (5 within 10%, 4 and 6 within 30%, 3 and 7 "
        f"within 50%, 2 and 8 within 70%, 1 and 9 beyond). Powers are in pW. A state is graded "
        f"when it passed the screen and exactly one shipped `when` holds for it. "
        f"A share marked in the last column is a gmin upper bound.", "",
        "| cell | state | utdrip | VPWR | KAPWR | LOWLVPWR | shipped | error (%) | digit "
        "| leaking device (W/L um) | note |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | :---: | --- | --- |"]
    for row in rows:
        note = [] if row["status"] == "pass" else [" ".join(str(part) for part in (row["status"], row["reason"]) if not blank(part))]
        if row["state"] in uncovered.get(row["cell"], []):
            note.append("uncovered")
        if row["state"] in overlap.get(row["cell"], []):
            note.append("overlap")
        if row["unresolved"]:
            note.append(f"unresolved {row['unresolved']}")
        error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
        lines.append(
            f"| {short(row['cell'])} | {row['state']} | {picowatts(row['total_W'])} "
            + "".join(f"| {picowatts(row[column])} " for column in POWER_COLUMNS)
            + f"| {picowatts(row['shipped_W'])} | {error} | {row['digit'] or ''} "
            f"| {device(row)} | {', '.join(note)} |")

    lines += ["", f"Kit median: {median:.1f}% over {len(graded)} graded states, "
              f"{verdict} the {limit_pct:g}% limit.", ""]

    lines += ["## Digit map", "", "One row per cell, states in table order; 0 marks a state that was not graded.", "",
              "| cell | digits |", "| --- | --- |"]
    for cell in dict.fromkeys(row["cell"] for row in rows):
        digits = " ".join(str(row["digit"] or 0) for row in rows if row["cell"] == cell)
        lines.append(f"| {short(cell)} | {digits} |")

    lines += ["", "## Coverage of the shipped when", "",
              "| cell | uncovered states | overlapping states |", "| --- | --- | --- |"]
    for cell in uncovered:
        lines.append(f"| {short(cell)} | {', '.join(uncovered[cell]) or 'none'} "
                     f"| {', '.join(overlap[cell]) or 'none'} |")

    lines += ["", "## Cell leakage", "",
              "The measured mean is left blank for a cell with a state that did not pass.", "",
              "| cell | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |",
              "| --- | ---: | ---: | ---: |"]
    for cell, mean in means.items():
        lines.append(f"| {short(cell)} | {picowatts(mean['cell_leakage_W'])} "
                     f"| {picowatts(mean['shipped_mean_W'])} | {picowatts(mean['measured_mean_W'])} |")

    for section in sections:
        lines += [""] + list(section)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# PLAIN NETLIST STUDY
def plain_section(grade, plain):
    """The kit's plain netlist graded beside the extracted one."""
    extracted = {(row["cell"], row["state"]): row for row in grade.rows}
    lines = ["## Plain netlist study", "",
             "The same states measured on the kit's plain SPICE, which gives no drain and source "
             "areas, graded against the same shipped values. The written library never uses it.", "",
             "| cell | state | extracted | plain | plain / extracted | plain error (%) | digit |",
             "| --- | --- | ---: | ---: | ---: | ---: | :---: |"]
    for row in plain.rows:
        other = extracted.get((row["cell"], row["state"]))
        if other is None:
            raise ValueError(f"plain state {row['cell']} {row['state']} has no extracted twin")
        ratio = ("" if row["total_W"] is None or not other["total_W"]
                 else f"{row['total_W'] / other['total_W']:.3g}")
        error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
        lines.append(f"| {short(row['cell'])} | {row['state']} | {picowatts(other['total_W'])} "
                     f"| {picowatts(row['total_W'])} | {ratio} | {error} | {row['digit'] or ''} |")
    lines += ["", f"Kit median of the plain netlist: {plain.median_pct:.1f}% "
              f"(extracted: {grade.median_pct:.1f}%)."]
    return lines


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m utdrip.compare")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "reports")
    parser.add_argument("--build", type=Path, default=records.BUILD)
    parser.add_argument("--plain", type=Path, default=records.BUILD / "plain",
                        help="build folder of the plain netlist study")
    options = parser.parse_args(argv)
    run = (" ".join(["python -m utdrip.compare"] + argv)
           + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))

    try:
        table = records.read_states(options.corner, options.build)
        plain_table = records.read_states(options.corner, options.plain)
    except (FileNotFoundError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    from .pgbooking import pg_findings, write_section
    from .plots import write_plots

    try:
        config = load()
        names = [cell.name for cell in config.cells]
        kit = read_kit(config.kit_liberty(options.corner), names)
        grade = grade_corner(config, options.corner, table, kit)
        plain = grade_corner(config, options.corner, plain_table, kit)
        study = plain_section(grade, plain)
    except (ConfigError, KitError, ValueError) as error:
        print(f"compare: {options.corner}: {error}", file=sys.stderr)
        return 1

    findings = [finding for cell in config.cells
                for finding in pg_findings(cell, grade.rows, kit[cell.name])]
    path = write_findings(
        options.out / f"findings_{grade.corner}.md", grade.corner, grade.rows, grade.median_pct,
        limit_pct=grade.limit_pct, uncovered=grade.uncovered, overlap=grade.overlap,
        means=grade.means, kit_path=grade.kit_path,
        states_path=records.states_path(options.corner, options.build), run=run,
        sections=[write_section(findings), study])
    plots = write_plots(grade, options.out / "plots")
    summary = options.build / "compare" / f"{grade.corner}.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps({
        "corner": grade.corner, "median_pct": grade.median_pct, "limit_pct": grade.limit_pct,
        "within": grade.within, "graded": sum(row["digit"] is not None for row in grade.rows),
        "plain_median_pct": plain.median_pct,
        "run": run}, indent=1))
    verdict = "within" if grade.within else "over"
    print(f"{grade.corner}: kit median {grade.median_pct:.1f}% ({verdict} {grade.limit_pct:g}%), "
          f"{path}, {', '.join(plot.name for plot in plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
