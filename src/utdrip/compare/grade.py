import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from ..config import SUPPLY_PINS
from ..liberty.when import ALWAYS, evaluate, parse

BANDS = (0.10, 0.30, 0.50, 0.70)  # wafer-map digit code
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
    libraries: dict = None     # {library: LibraryMedian} of the libraries characterised here


@dataclass
class LibraryMedian:
    library: str
    built: list            # cells built, in configuration order
    members: int           # cells of the library, built or not
    graded: int
    median_pct: float | None
    cells: dict            # {cell: (graded states, cell median or None)}
    reason: str = ""       # why there is no median
    left_out: list = field(default_factory=list)   # built cells the corner leaves out by name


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
    if text == ALWAYS:
        return {}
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
def grade_corner(config, corner_name, states_table, kit, cells=None):
    """kit is None at a corner where the kit ships no table: rows stay ungraded. cells names
    the cells of a study that ran on some of them, graded without library medians."""
    corner = config.corner(corner_name)
    limit = float(config.grade["kit_median_max_pct"])
    table = states_table
    if table.empty:
        raise ValueError(f"state table for {corner.name} has no rows")
    strays = sorted(set(table["corner"]) - {corner.name})
    if strays:
        raise ValueError(f"state table for {corner.name} holds rows of {', '.join(map(str, strays))}")
    characterised = config.cells_at(corner)
    found = [config.cell(name) for name in dict.fromkeys(table["cell"])]
    foreign = [cell.name for cell in found if cell not in characterised]
    if foreign:
        raise ValueError(f"state table for {corner.name} holds {', '.join(foreign)}, whose "
                         f"library is not characterised there")
    study = cells is not None
    if study:
        names = {cell if isinstance(cell, str) else cell.name for cell in cells}
        characterised = [cell for cell in characterised if cell.name in names]
    missing = [cell.name for cell in characterised if cell not in found]
    if missing:
        raise ValueError(f"state table for {corner.name} has no rows for {', '.join(missing)}")
    strays = [cell.name for cell in found if cell not in characterised]
    if strays:
        raise ValueError(f"state table for {corner.name} holds {', '.join(strays)}, which the "
                         f"study did not name")

    rows, uncovered, overlap, means = [], {}, {}, {}
    for cell in characterised:
        shipped_cell = kit[cell.name] if kit is not None else None
        for group in shipped_cell.groups if shipped_cell else []:
            parse(group.when)
        uncovered[cell.name], overlap[cell.name] = [], []
        measured = []

        for record in table[table["cell"] == cell.name].to_dict("records"):
            assign = parse_state(record["state"])
            if not evaluate(record["when"], assign):
                raise ValueError(f"{cell.name}: when '{record['when']}' does not hold for state {record['state']}")
            hits, twice = match(shipped_cell.groups, assign) if shipped_cell else ([], False)
            # the one state of a cell with no input is graded on the cell_leakage_power of a
            # kit that ships no group for it
            alone = (shipped_cell is not None and not shipped_cell.groups and not assign
                     and shipped_cell.cell_leakage_W > 0)
            if shipped_cell and shipped_cell.groups and not hits:
                uncovered[cell.name].append(record["state"])
            if twice:
                overlap[cell.name].append(record["state"])

            row = {
                "cell": cell.name, "library": config.library_of(cell).name,
                "state": record["state"], "when": record["when"],
                "status": record["status"], "reason": record["reason"], "total_W": None, "shipped_W": None,
                "shipped_when": " ; ".join(group.when for group in hits),
                "kit_positive": alone or (bool(shipped_cell) and any(
                    group.power_W > 0 for group in shipped_cell.groups)),
                "error_pct": None, "digit": None,
                "leaking_device": record["leaking_device"], "leaking_model": record["leaking_model"],
                "leaking_w_um": record["leaking_w_um"], "leaking_l_um": record["leaking_l_um"],
                "unresolved": unresolved_mark(record["unresolved"]),
                "node_move_V": None if blank(record["node_move_V"]) else float(record["node_move_V"]),
                "kept_level": None if blank(record["kept_level"]) else str(record["kept_level"]),
                "current_VPB_A": None if blank(record["current_VPB_A"]) else float(record["current_VPB_A"]),
                "ungraded": ("the kit ships no leakage_power group for the cell"
                             if shipped_cell is not None and not shipped_cell.groups
                             and not alone else ""),
                "shipped_as": "cell_leakage_power" if alone else "",
                "no_dc_path": "" if blank(record["no_dc_path"]) else str(record["no_dc_path"]),
                "conducting_stack": ("" if blank(record["conducting_stack"])
                                     else str(record["conducting_stack"])),
                "resolution_failed": ("" if blank(record["resolution_failed"])
                                      else str(record["resolution_failed"])),
                "zero_gmin": {pin: float(record[f"zero_gmin_{pin}_W"]) for pin in SUPPLY_PINS
                              if not blank(record[f"zero_gmin_{pin}_W"])}}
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
                if alone:
                    row["shipped_W"] = shipped_cell.cell_leakage_W
                    row["error_pct"] = 100.0 * (total - row["shipped_W"]) / row["shipped_W"]
                    row["digit"] = digit(total, row["shipped_W"])
                elif hits and not twice:
                    shipped = sum(group.power_W for group in hits)
                    row["shipped_W"] = shipped
                    if shipped > 0:
                        row["error_pct"] = 100.0 * (total - shipped) / shipped
                        row["digit"] = digit(total, shipped)
                    else:
                        row["ungraded"] = f"the kit ships {shipped:g} W for the state"
            rows.append(row)

        by_when = {}
        for group in shipped_cell.groups if shipped_cell else []:
            by_when[group.when] = by_when.get(group.when, 0.0) + group.power_W
        all_pass = len(measured) == int((table["cell"] == cell.name).sum())
        means[cell.name] = {
            "cell_leakage_W": shipped_cell.cell_leakage_W if shipped_cell else None,
            "groups": len(shipped_cell.groups) if shipped_cell else None,
            "positive": (sum(group.power_W > 0 for group in shipped_cell.groups)
                         if shipped_cell else None),
            "shipped_mean_W": statistics.fmean(by_when.values()) if by_when else None,
            "measured_mean_W": statistics.fmean(measured) if all_pass else None}

    if kit is None:
        return Grade(corner=corner.name, kit_path=None, rows=rows, median_pct=None,
                     limit_pct=limit, within=None, uncovered=uncovered, overlap=overlap,
                     means=means, libraries={})
    libraries = ({} if study else
                 {name: library_median(config, name, rows, corner) for name in corner.release})
    errors = [row["error_pct"] for row in rows if row["digit"] is not None]
    median = kit_median(errors) if errors else None
    return Grade(corner=corner.name, kit_path=kit.path, rows=rows, median_pct=median,
                 limit_pct=limit, within=None if median is None else median <= limit,
                 uncovered=uncovered, overlap=overlap, means=means, libraries=libraries)


def library_median(config, library, rows, corner=None):
    """The kit median of one library over every graded cell-state of the cells it keeps at
    the corner, and each built cell's own; a cell the corner leaves out by name is graded but
    left out of the library's median."""
    built = [cell.name for cell in config.built(library)]
    members = len(config.libraries[library].cells)
    if not built:
        return LibraryMedian(library, [], members, 0, None, {}, "no cell built")
    left = [cell for cell in built if corner is not None and corner.leaves_out(cell)]
    cells = {}
    for cell in built:
        errors = [row["error_pct"] for row in rows if row["cell"] == cell
                  and row["digit"] is not None]
        cells[cell] = (len(errors), kit_median(errors) if errors else None)
    kept = [row for row in rows if row["cell"] in built and row["cell"] not in left]
    errors = [row["error_pct"] for row in kept if row["digit"] is not None]
    if errors:
        return LibraryMedian(library, built, members, len(errors), kit_median(errors), cells,
                             left_out=left)
    # No kit median where the kit ships no positive figure, whatever our own states did; a
    # library whose own states fail or miss every shipped when is an error.
    if not any(row["kit_positive"] for row in kept):
        return LibraryMedian(library, built, members, 0, None, cells,
                             "the kit ships no positive leakage figure for any of its states",
                             left_out=left)
    raise ValueError(f"library {library}: no graded state, so there is no kit median")
