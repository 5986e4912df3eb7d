import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .config import GROUND_PINS, PG_PINS, ROOT, SUPPLY_PINS, WELL_PINS

SIGNOFF_CONFIG = "signoff/lpflow.toml"


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def type_sign(self):
        return -1 if self.polarity == "p" else 1

    def probe(self, instance="x1"):
        return f"@m.{instance}.{self.name.lower()}.m{self.model}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    def inputs(self, outputs):
        return [port for port in self.ports if port not in PG_PINS and port not in outputs]

    def supplies(self):
        return [port for port in self.ports if port in SUPPLY_PINS]

    def inner_nodes(self):
        nodes = []
        for device in self.devices:
            for node in (device.drain, device.source, device.gate):
                if node not in self.ports and node not in nodes:
                    nodes.append(node)
        return nodes


def parse(path, cell):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = []
    inside = closed = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if keyword == ".ends" and inside:
            closed = True
            break
        if inside and keyword[0] in "xm":
            devices.append(device_line(path, words))
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not closed:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: {cell} has no transistors")
    return Subcircuit(cell, ports, devices)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def device_line(path, words):
    if len(words) < 6 or "fet" not in words[5].lower():
        raise NetlistError(f"{path}: {words[0]} is not a transistor line of the form "
                           f"NAME D G S B MODEL w=.. l=..")
    try:
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        width, length = spice_number(params["w"]), spice_number(params["l"])
    except (KeyError, ValueError):
        raise NetlistError(f"{path}: {words[0]} has no readable w and l")
    return Device(name=words[0], drain=words[1], gate=words[2], source=words[3],
                  bulk=words[4], model=words[5].lower(), width=width, length=length)


# STACKS
def stacks(subckt, outputs):
    terminals = set(PG_PINS) | set(outputs)
    result = {}
    for polarity in ("n", "p"):
        members = [device for device in subckt.devices if device.polarity == polarity]
        groups = []
        for device in members:
            nodes = {device.drain, device.source} - terminals
            joined = [group for group in groups if group["nodes"] & nodes]
            merged = {"devices": [device], "nodes": set(nodes),
                      "ends": {device.drain, device.source} & terminals}
            for group in joined:
                merged["devices"] += group["devices"]
                merged["nodes"] |= group["nodes"]
                merged["ends"] |= group["ends"]
                groups.remove(group)
            groups.append(merged)

        keyed = {}
        for group in groups:
            key = ">".join(sorted(group["ends"]) + sorted(group["nodes"]))
            keyed.setdefault(f"{polarity.upper()}:{key}", []).extend(group["devices"])
        for key, devices in keyed.items():
            result[key] = sorted(devices, key=lambda device: device.name)
    return result


def feeding_supply(subckt, device, outputs):
    """Supply pin that feeds the p-channel stack holding this device."""
    if device.polarity != "p":
        return None
    terminals = set(PG_PINS) | set(outputs)
    seen = {device.drain, device.source}
    frontier = [node for node in seen if node not in terminals]
    while frontier:
        node = frontier.pop()
        for other in subckt.devices:
            if other.polarity != "p" or node not in (other.drain, other.source):
                continue
            for end in (other.drain, other.source):
                if end not in seen:
                    seen.add(end)
                    if end not in terminals:
                        frontier.append(end)
    supplies = sorted(seen & set(SUPPLY_PINS))
    if len(supplies) != 1:
        raise NetlistError(
            f"{subckt.name}: p-channel {device.name} reaches supplies {supplies or 'none'}; "
            f"its well current can't be booked")
    return supplies[0]


# STORAGE
def channel_groups(subckt):
    """{net: group} where a group is a set of nets joined through channels, rails left out."""
    rails = set(PG_PINS)
    group = {}
    for device in subckt.devices:
        ends = [net for net in (device.drain, device.source) if net not in rails]
        joined = set(ends).union(*(group.get(net, set()) for net in ends))
        for net in joined:
            group[net] = joined
    return {net: frozenset(members) for net, members in group.items()}


def storage_nodes(subckt, output):
    """{net: True when the net sits at the output's level, False when inverted} for the nets
    of the feedback loop that drive gates inside it. A static CMOS stage inverts, so the
    level follows from the number of stages between a net and the output."""
    group = channel_groups(subckt)
    fanout = {}
    for device in subckt.devices:
        if device.gate not in group:
            continue
        for end in (device.drain, device.source):
            if end in group:
                fanout.setdefault(device.gate, set()).add(group[end])

    def reach(start):
        """{group: set of stage counts} from the net start."""
        seen, frontier = {}, [(target, 1) for target in fanout.get(start, ())]
        while frontier:
            target, hops = frontier.pop()
            if hops in seen.setdefault(target, set()) or hops > 2 * len(subckt.devices):
                continue
            seen[target].add(hops)
            for net in target:
                frontier += [(after, hops + 1) for after in fanout.get(net, ())]
        return seen

    loop = [net for net in fanout if group[net] in reach(net)]
    if not loop:
        raise NetlistError(f"{subckt.name} has no feedback loop, so it stores no level")
    if output not in group:
        raise NetlistError(f"{subckt.name}: output {output} is on no channel")
    found = {}
    for net in loop:
        parities = {hops % 2 for hops in reach(net).get(group[output], set())}
        if len(parities) != 1:
            raise NetlistError(f"{subckt.name}: {net} reaches {output} "
                               f"{'both inverted and not' if parities else 'never'}")
        found[net] = parities == {0}
    return found


# EXTRACTION
def extract(cells, signoff_config, extracted=None, copies=None):
    from .records import BUILD
    extracted = Path(extracted) if extracted else BUILD / "extracted"
    copies = Path(copies) if copies else BUILD / "netlists"
    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on PATH; it extracts the kit layouts")
    command = ["signoff", "extract", signoff_config, *cells, "--to", str(extracted)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    Path(copies).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = Path(extracted) / f"{cell}.spice"
        if not source.is_file():
            raise NetlistError(f"signoff extract wrote no {source}")
        shutil.copyfile(source, Path(copies) / f"{cell}.spice")
        parse(Path(copies) / f"{cell}.spice", cell)
        print(f"netlists: {cell}")


def extract_plain(cells, library_spice, copies):
    """Copy each cell's subcircuit out of the kit's plain SPICE, which has no drain or source areas."""
    text = Path(library_spice).read_text()
    Path(copies).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if match is None:
            raise NetlistError(f"{library_spice}: no .subckt {cell}")
        path = Path(copies) / f"{cell}.spice"
        path.write_text(f"* {cell}, from the kit's plain SPICE\n{match.group(0)}\n")
        parse(path, cell)
        print(f"netlists: {cell} (plain)")


def prepare(config, corner_name, cell_name, netlists):
    """Corner, cell, parsed subcircuit and netlist path of one cell to be simulated."""
    corner = config.corner(corner_name)
    cell = config.cell(cell_name)
    netlist_path = Path(netlists) / f"{cell.name}.spice"
    if not netlist_path.is_file():
        raise NetlistError(f"{netlist_path} is missing; run 'make netlists' first")
    subckt = parse(netlist_path, cell.name)
    check_pins(subckt, cell)
    return corner, cell, subckt, netlist_path.resolve()


def check_pins(subckt, cell):
    unknown = [port for port in subckt.ports
               if re.fullmatch(r"V[A-Z]+", port) and port not in PG_PINS
               and port not in cell.functions]
    if unknown:
        raise NetlistError(f"{cell.name}: supply-like ports {unknown} have no role")
    missing = [pin for pin in cell.functions if pin not in subckt.ports]
    if missing:
        raise NetlistError(f"{cell.name}: outputs {missing} are not ports of the netlist")
    for pin in GROUND_PINS:
        if pin not in subckt.ports:
            raise NetlistError(f"{cell.name}: no {pin} port")
    # A cell may go without a well pin when every body of that polarity sits on a rail.
    for well, polarity, rails in (("VNB", "n", GROUND_PINS), ("VPB", "p", SUPPLY_PINS)):
        if well in subckt.ports:
            continue
        loose = [device.name for device in subckt.devices
                 if device.polarity == polarity and device.bulk not in rails]
        if loose:
            raise NetlistError(f"{cell.name}: no {well} port, and the bodies of "
                               f"{', '.join(loose)} are on no rail")
    stray = [device.name for device in subckt.devices
             if device.bulk not in subckt.ports or device.bulk in cell.functions]
    if stray:
        raise NetlistError(f"{cell.name}: the bodies of {', '.join(stray)} are on no pg pin")
