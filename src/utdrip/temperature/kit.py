from dataclasses import dataclass, field
from pathlib import Path

from ..compare import grade
from ..liberty.kit import KitError, read_kit

KIT_C = 100.0


# KIT CORNERS
def kit_corner(process):
    """The kit's 100 C corner of a process: ss_n40C_1v60 gives ss_100C_1v60."""
    return f"{process.models}_{KIT_C:g}C_{process.name.rsplit('_', 1)[1]}"


def graded_at_100(config, process):
    """Whether the kit ships a 100 C table of the process, as the configuration lists."""
    return kit_corner(process) in config.temperature["kit_corners"]


# GRADING
@dataclass
class KitGrade:
    process: str
    corner: str
    path: Path | None
    rows: list
    median_pct: float | None
    failure: str = ""
    unswept: list = field(default_factory=list)    # cells outside the study sample


def load_kit(path, cells):
    """(kit, reason); a kit file that can't be read is a failure of the stage."""
    try:
        return read_kit(path, cells), ""
    except KitError as error:
        return None, str(error)


def grade_kit(process, runs, kit, reason="", unswept=()):
    """The kit's own 100 C table of a process against the sweep's 100 C step. The cells
    outside the study sample that were not swept are named, never graded."""
    name = kit_corner(process)
    unswept = list(unswept)
    if kit is None:
        return KitGrade(process.name, name, None, [], None, reason, unswept)
    rows = []
    for run in runs:
        groups = kit[run.cell].groups
        for state in run.states:
            hits, twice = grade.match(groups, grade.parse_state(state.label))
            step = state.at(KIT_C)
            row = {"cell": run.cell, "state": state.label, "sweep_W": step.total_W,
                   "shipped_W": None, "error_pct": None, "digit": None, "note": ""}
            rows.append(row)
            if not hits:
                row["note"] = "no shipped group matches"
            elif twice:
                row["note"] = "two shipped groups match"
            elif not step.accepted:
                row["note"] = f"{KIT_C:g} C step rejected: {step.reason}"
            else:
                shipped = sum(group.power_W for group in hits)
                row["shipped_W"] = shipped
                row["error_pct"] = 100.0 * (step.total_W - shipped) / shipped
                row["digit"] = grade.digit(step.total_W, shipped)
    try:
        median = grade.kit_median([row["error_pct"] for row in rows if row["digit"] is not None])
    except ValueError as error:
        return KitGrade(process.name, name, kit.path, rows, None, str(error), unswept)
    return KitGrade(process.name, name, kit.path, rows, median, unswept=unswept)
