import math
import re
from pathlib import Path

from .. import netlist, records
from ..records import BUILD
from .report import picowatts, short

# The HL_LH shifters are drawn as the LH ones with the input supply named VPWRIN.
RENAMED = {"VPWRIN": "LOWLVPWR"}
PARTNER = re.compile(r"^(sky130_fd_sc_hd__lpflow_lsbuf_lh)_hl(_isowell_tap_\d+)$")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
CAPACITOR = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)$")


def pairs(config):
    """(HL_LH cell, its LH partner) of the configured cells."""
    names = {cell.name for cell in config.cells}
    found = []
    for cell in config.cells:
        match = PARTNER.match(cell.name)
        if match and match.group(1) + match.group(2) in names:
            found.append((cell.name, match.group(1) + match.group(2)))
    return found


def renamed(net):
    return RENAMED.get(net, net)


def devices_of(path):
    """Sorted device lines of an extracted netlist, input supply renamed, names dropped."""
    found, wiring = [], {}
    for line in Path(path).read_text().splitlines():
        device = DEVICE.match(line)
        if device:
            nets = [renamed(net) for net in device.group(2, 3, 4, 5)]
            found.append((device.group(6), *nets, " ".join(sorted(device.group(7).split()))))
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            key = tuple(sorted(renamed(net) for net in capacitor.group(1, 2)))
            wiring[key] = wiring.get(key, 0.0) + netlist.spice_number(capacitor.group(3))
    if not found:
        raise ValueError(f"{path} holds no device")
    return sorted(found), wiring


def netlist_difference(first, second):
    """What differs between two extracted netlists, after the input supply is renamed."""
    devices_a, wiring_a = devices_of(first)
    devices_b, wiring_b = devices_of(second)
    notes = []
    if devices_a != devices_b:
        extra = len(set(devices_a) ^ set(devices_b))
        notes.append(f"{extra} device lines differ")
    keys = set(wiring_a) | set(wiring_b)
    largest = max((abs(wiring_a.get(key, 0.0) - wiring_b.get(key, 0.0)) for key in keys),
                  default=0.0)
    if largest > 0:
        notes.append(f"wiring capacitance differs by up to {largest * 1e18:.3g} aF "
                     "(no effect at DC)")
    return len(devices_a), notes


def relative(first, second):
    if first == second:
        return 0.0
    return abs(first - second) / max(abs(first), abs(second))


def section(config, corner, rows, build=BUILD, reltol=None):
    """The HL_LH shifters beside their LH partners, netlist and figures."""
    measured = {row["cell"] for row in rows}
    found = [pair for pair in pairs(config) if pair[0] in measured]
    if not found:
        return None
    reltol = config.solver["reltol"] if reltol is None else reltol
    by_state = {(row["cell"], row["state"]): row for row in rows}
    extracted = Path(build) / "extracted"
    lines = ["## Same netlist, same figures?", "",
             "The kit ships identical leakage for each lsbuf_lh_hl_isowell_tap cell and the "
             "lsbuf_lh_isowell_tap cell of the same size. We compare their extracted netlists "
             "with VPWRIN renamed LOWLVPWR, and their measured figures state by state, the input "
             "supply's share against LOWLVPWR's. Figures are equal when they differ by no more "
             f"than the solver's reltol ({reltol:g}). Powers in pW.", "",
             "| HL_LH cell | LH cell | devices | netlists | state | total | LH total | VPWRIN | LH LOWLVPWR | largest difference | equal |",
             "| --- | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    for shifter, partner in found:
        count, notes = netlist_difference(extracted / f"{shifter}.spice",
                                          extracted / f"{partner}.spice")
        same = "; ".join(notes) if notes else "same devices and wiring"
        states = [key[1] for key in by_state if key[0] == shifter]
        for state in states:
            mine, theirs = by_state[(shifter, state)], by_state.get((partner, state))
            if theirs is None:
                raise ValueError(f"{partner} has no state {state} at {corner.name}")
            if mine["total_W"] is None or theirs["total_W"] is None:
                lines.append(f"| {short(shifter)} | {short(partner)} | {count} | {same} | {state} "
                             "| | | | | | not measured |")
                continue
            figures = [(mine["total_W"], theirs["total_W"]),
                       (mine["power_VPWRIN_W"], theirs["power_LOWLVPWR_W"]),
                       (mine["power_VPWR_W"], theirs["power_VPWR_W"])]
            largest = max(relative(a, b) for a, b in figures)
            lines.append(f"| {short(shifter)} | {short(partner)} | {count} | {same} | {state} "
                         f"| {picowatts(mine['total_W'])} | {picowatts(theirs['total_W'])} "
                         f"| {picowatts(mine['power_VPWRIN_W'])} "
                         f"| {picowatts(theirs['power_LOWLVPWR_W'])} | {largest:.2g} "
                         f"| {'yes' if largest <= reltol else 'no'} |")
    return lines


def unmatched_nets(config, build=BUILD):
    """{cell: nets of the kit's plain SPICE that its extracted layout does not have}."""
    found = {}
    for cell in config.cells:
        plain = Path(build) / "plain" / "netlists" / f"{cell.name}.spice"
        extracted = Path(build) / "netlists" / f"{cell.name}.spice"
        if not plain.is_file() or not extracted.is_file():
            raise ValueError(f"{plain if not plain.is_file() else extracted} is missing; run "
                             f"'make netlists' first")
        kit = nets_of(netlist.parse(plain, cell.name))
        layout = nets_of(netlist.parse(extracted, cell.name))
        missing = sorted(kit - layout)
        if missing:
            found[cell.name] = missing
    return found


def nets_of(subckt):
    return {net.rstrip("#") for device in subckt.devices
            for net in (device.drain, device.gate, device.source, device.bulk)}


def kit_netlist_section(config, build=BUILD):
    found = unmatched_nets(config, build)
    lines = ["## Kit netlists against the layout", "",
             "Nets of the kit's plain SPICE that the extracted layout does not have, cell by "
             "cell. The extraction takes its net names from the schematic it is matched "
             "against, so a net listed here is one the layout joins to another."]
    if not found:
        return lines + ["", "None: every net of the kit's netlists is in the layout."]
    lines += ["", "| cell | kit nets not in the layout |", "| --- | --- |"]
    lines += [f"| {short(cell)} | {', '.join(nets)} |" for cell, nets in found.items()]
    if "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4" in found:
        lines += ["", "lsbuf_lh_isowell_4 is a double-height cell whose two VGND rails are "
                  "joined only by the block's grid. The kit's SPICE names the lower rail "
                  "a_424_82#, a net that reaches no port, so the output stage's n-channel "
                  "sources float and, simulated as shipped, X does not reach its levels. We "
                  "extract the layout with the rails joined (`joined = [\"VGND\"]`) against "
                  "a schematic in which that net is VGND, generated by schematics/join_vgnd.py."]
    return lines
