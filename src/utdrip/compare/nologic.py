from pathlib import Path

from .. import netlist
from ..liberty.when import ALWAYS
from .drive import SIZE
from .report import designed, picowatts, short

SITES_PER_ROW = 1000
MATCH_PCT = 1.0          # a shipped cell_leakage_power read as one state's figure, or the mean


def gate_area(subckt):
    """Sum of W × L (um²) over the devices."""
    return sum(device.width * device.length for device in subckt.devices)


def within(value, figure):
    return abs(value - figure) <= MATCH_PCT / 100 * figure


def stands_for(kit_cell):
    """Which figure the kit's cell_leakage_power stands for: a state's when, 'the mean of the
    states', or '' where it matches neither within MATCH_PCT."""
    total = kit_cell.cell_leakage_W
    groups = kit_cell.groups
    if not groups:
        return ""
    near = [group.when for group in groups if within(total, group.power_W)]
    if within(total, sum(group.power_W for group in groups) / len(groups)):
        return "the mean of the states"
    return near[0] if len(near) == 1 else ""


def decap_lines(cells, by_cell, kit, netlists):
    lines = ["| cell | sites | devices (W/L um) | gate area (um²) | utdrip | no DC path on "
             "| shipped cell_leakage_power | error (%) | shipped per 1000 sites (nW) |",
             "| --- | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: |"]
    for cell in cells:
        path = Path(netlists) / f"{cell.name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run 'make netlists' first")
        subckt = netlist.parse(path, cell.name)
        match = SIZE.match(short(cell.name))
        if match is None:
            raise ValueError(f"{short(cell.name)}: no site count in its name")
        sites = int(match["size"])
        row, = by_cell[cell.name]
        shipped = kit[cell.name].cell_leakage_W
        devices = "; ".join(f"{device.name} {device.model.split('__')[-1]} "
                            f"{device.width:g}/{device.length:g}" for device in subckt.devices)
        error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
        per_row = shipped / sites * SITES_PER_ROW * 1e9
        lines.append(f"| {short(cell.name)} | {sites} | {devices} | {gate_area(subckt):.3g} "
                     f"| {picowatts(row['total_W'])} | {row['no_dc_path'] or 'none'} "
                     f"| {picowatts(shipped)} | {error} | {per_row:.3g} |")
    return lines


def bleeder_lines(cells, by_cell, kit):
    lines = ["| cell | state | utdrip | shipped | error (%) | kind | conducting stack |",
             "| --- | --- | ---: | ---: | ---: | --- | --- |"]
    notes = []
    for cell in cells:
        for row in by_cell[cell.name]:
            error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
            kind = "designed current" if designed(row) else "leakage"
            lines.append(f"| {short(cell.name)} | {row['state']} | {picowatts(row['total_W'])} "
                         f"| {picowatts(row['shipped_W'])} | {error} | {kind} "
                         f"| {row['conducting_stack']} |")
        found = stands_for(kit[cell.name])
        total = picowatts(kit[cell.name].cell_leakage_W)
        notes.append(f"- {short(cell.name)}: the kit's cell_leakage_power, {total} pW, is "
                     + (f"{found}." if found.startswith("the mean") else
                        f"the figure of its state {found}." if found else
                        "neither one state's figure nor their mean."))
    return lines + [""] + notes


def section(config, corner, rows, kit, netlists):
    """The cells with no output: the decaps graded on the kit's cell_leakage_power, with what
    it would mean per 1000 sites, and the cells whose state carries a designed current."""
    cells = [cell for cell in config.cells_at(corner) if not cell.functions]
    if not cells or kit is None:
        return None
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row["cell"], []).append(row)
    no_input = [cell for cell in cells if len(by_cell.get(cell.name, [])) == 1
                and by_cell[cell.name][0]["state"] == ALWAYS]
    others = [cell for cell in cells if cell not in no_input]
    lines = ["## Cells with no logic", ""]
    if no_input:
        lines += ["A cell with no input has one state. Its devices are MOS capacitors with every "
                  "terminal on a rail, so each junction sits at zero bias and, with gate "
                  "tunnelling off in these models (igcmod = igbmod = 0), nothing gives them a DC "
                  "path: a share that stays under the resolve floor at both gmin values is "
                  "written as 0. Our models can't produce the gate leakage of a real MOS "
                  "capacitor, so a figure shipped for it is graded at -100%. The last column is "
                  "what the shipped figure adds to a block's standby power for every 1000 sites "
                  "of that decap. Powers in pW.", ""]
        lines += decap_lines(no_input, by_cell, kit, netlists) + [""]
    if others:
        lines += ["A state in which no device is off carries a designed current, not leakage: "
                  "the findings name its conducting stack and, as its device, the one with the "
                  "largest Vds. Powers in pW.", ""]
        lines += bleeder_lines(others, by_cell, kit)
    return lines
