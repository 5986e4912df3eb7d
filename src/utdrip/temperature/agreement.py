import math
from dataclasses import dataclass

from ..config import ConfigError
from ..records import BUILD, read_states
from .sweep import on_grid, process_label

AGREE_PCT = 5.0
AGREE_FLOOR_W = 1e-17


# COMPARED CORNERS
def compared_corners(config, process):
    """Configured corners of this process and supply whose temperature is a sweep step."""
    found = []
    for corner in config.corners:
        if corner.models != process.models or not math.isclose(corner.vdd, process.vdd):
            continue
        if not on_grid(corner.temp):
            continue
        if corner.gmin != process.gmin:
            raise ConfigError(f"{corner.name} runs at gmin {corner.gmin:g} S and the "
                              f"{process_label(process)} sweep at {process.gmin:g} S, so the "
                              f"two can't be compared")
        found.append(corner)
    return found


# AGREEMENT WITH THE STATES STAGE
def agrees(sweep_W, states_W):
    """(within, bound in W) of the sweep's figure against the states stage's."""
    bound = max(AGREE_PCT / 100.0 * abs(states_W), AGREE_FLOOR_W)
    return abs(sweep_W - states_W) <= bound, bound


@dataclass
class Agreement:
    corner: str
    rows: list
    failure: str = ""         # the comparison could not run at all

    @property
    def failed(self):
        return bool(self.failure) or any(not row["within"] and not row.get("left_out")
                                         for row in self.rows)


def left_out_reason(corner, cell):
    return corner.left_out.get(cell, corner.left_out.get(cell.split("__", 1)[-1], ""))


def compare_corner(corner, runs, build=BUILD):
    try:
        table = read_states(corner.name, build)
    except (FileNotFoundError, ValueError) as error:
        return Agreement(corner.name, [], str(error))
    rows = []
    for run in runs:
        records = {record["state"]: record
                   for record in table[table["cell"] == run.cell].to_dict("records")}
        swept = {state.label for state in run.states}
        for label in sorted(set(records) - swept):
            rows.append({"cell": run.cell, "state": label, "states_W": None, "sweep_W": None,
                         "bound_W": None, "within": False,
                         "reason": "in the states table and not swept"})
        for state in run.states:
            row = {"cell": run.cell, "state": state.label, "states_W": None, "sweep_W": None,
                   "bound_W": None, "within": False, "reason": "", "left_out": False}
            rows.append(row)
            record = records.get(state.label)
            step = state.at(corner.temp)
            if record is None:
                row["reason"] = f"not in build/states/{corner.name}.csv"
                continue
            if record["status"] != "pass":
                # a cell that the corner leaves out by name carries its failed states in its
                # reason; any other cell's failed state still fails the stage
                row["left_out"] = corner.leaves_out(run.cell)
                row["reason"] = (f"not compared, the corner leaves the cell out: "
                                 f"{left_out_reason(corner, run.cell)}" if row["left_out"]
                                 else f"failed in the states stage: {record['reason']}")
                continue
            row["states_W"] = float(record["total_W"])
            if not math.isfinite(row["states_W"]):
                row["states_W"], row["reason"] = None, "no total_W in the states table"
                continue
            if not step.accepted:
                row["reason"] = f"{corner.temp:g} C step rejected: {step.reason}"
                continue
            row["sweep_W"] = step.total_W
            row["within"], row["bound_W"] = agrees(step.total_W, row["states_W"])
            if not row["within"]:
                row["reason"] = "outside the bound"
    return Agreement(corner.name, rows)
