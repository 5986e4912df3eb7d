from pathlib import Path

from .. import netlist
from .grade import blank
from .report import picowatts, short

PINS = ("KAPWR", "VPWR")


def devices_on(subckt, pin):
    """The devices with a channel end on a pin, as 'count x model W/L' groups."""
    found = {}
    for device in subckt.devices:
        if pin in (device.drain, device.source):
            key = (device.model.split("__")[-1], device.width, device.length)
            found[key] = found.get(key, 0) + 1
    return [f"{count} × {model} {width:g}/{length:g}"
            for (model, width, length), count in sorted(found.items())]


def wells_of(subckt, pin, outputs):
    """The p-channel devices in VPB whose well current is booked to a pin."""
    return sum(1 for device in subckt.devices
               if device.polarity == "p" and device.bulk == "VPB"
               and netlist.feeding_supply(subckt, device, outputs) == pin)


def shares(rows, cell, pin):
    """(least, greatest) measured share of a pin over a cell's measured states."""
    found = [float(row[f"power_{pin}_W"]) for row in rows
             if row["cell"] == cell and not blank(row["total_W"])]
    if not found:
        return None
    return min(found), max(found)


def section(config, corner, rows, netlists):
    """Which devices draw from KAPWR and which from VPWR in every cell with both pins, from its
    netlist, beside the shares its states measured; None with no such cell."""
    # a cell the corner leaves out has no measured share to give
    cells = [cell for cell in config.proved_at(corner)
             if all(pin in cell.pg_types for pin in PINS)]
    if not cells:
        return None
    lines = ["## KAPWR and VPWR", "",
             "The devices whose channel ends on each supply pin, from the extracted netlist, "
             "the p-channel devices whose well current is booked to it, and the share each "
             "pin drew over the cell's measured states. Powers in pW.", "",
             "| cell | pin | pg_type | devices with a channel on it | wells booked to it "
             "| least share | greatest share |",
             "| --- | --- | --- | --- | ---: | ---: | ---: |"]
    idle, stray = [], []
    for cell in cells:
        path = Path(netlists) / f"{cell.name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run 'make netlists' first")
        subckt = netlist.parse(path, cell.name)
        outputs = list(cell.functions)
        for pin in PINS:
            found = devices_on(subckt, pin)
            wells = wells_of(subckt, pin, outputs)
            measured = shares(rows, cell.name, pin)
            if measured is None:
                raise ValueError(f"{short(cell.name)}: no measured state at {corner.name}")
            least, greatest = measured
            lines.append(f"| {short(cell.name)} | {pin} | {cell.pg_types[pin]} "
                         f"| {'; '.join(found) or 'none'} | {wells} | {picowatts(least)} "
                         f"| {picowatts(greatest)} |")
            if not found and not wells:
                (stray if greatest != 0 or least != 0 else idle).append((cell, pin))
    lines.append("")
    for pin in PINS:
        named = [short(cell.name) for cell, found in idle if found == pin]
        if named:
            lines.append(f"{pin} reaches no device of {', '.join(named)}: it carries wiring "
                         f"capacitance only, and its share is 0 in every state.")
    for cell, pin in stray:
        lines.append(f"{short(cell.name)}: {pin} reaches no device, yet a state books a share "
                     f"to it.")
    return lines
