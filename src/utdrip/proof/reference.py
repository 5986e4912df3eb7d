import hashlib
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist, spice
from ..config import GROUND_PINS, SUPPLY_PINS
from ..liberty.when import ALWAYS, evaluate
from ..records import BUILD

EXTRACTED = BUILD / "extracted"
BULK_FIELDS = ("ibd", "ibs", "igidl", "igisl", "isub")
WELL = "VPB"
GROUNDS = GROUND_PINS + ("VNB",)
PRINT_GROUP = 8
SETTINGS = ("reltol", "vntol", "abstol", "itl1", "itl2", "hold_ohms", "release_steps", "output_pct",
            "kcl_pct", "kcl_floor_A", "alone_corner")
SOLVES = ("reference", "supply")     # a state's solves, node 0 at ground and at the supply level


class ReferenceError(Exception):
    pass


@dataclass
class Member:
    instance: object
    cell: object
    subckt: object
    path: Path


@dataclass
class Reading:
    passed: bool
    reason: str
    total: float = math.nan                     # W, from the ground side
    power: dict = field(default_factory=dict)   # W per supply pin, its own share of VPB included
    supply_side: float = math.nan               # W, every driven source at its level
    well: float = math.nan                      # A, I(VPB)
    well_error: float = math.nan                # A, device bulk currents less I(VPB)
    state: str = ""


@dataclass
class Agreement:
    """One figure of one state, read in the cell's session and in a session of its own."""
    instance: str
    state: str
    figure: str          # "total" or a supply pin
    session: float       # W
    alone: float         # W
    allowed: float       # W
    reason: str = ""     # a reading that failed

    @property
    def error(self):
        return self.session - self.alone

    @property
    def relative(self):
        larger = max(abs(self.session), abs(self.alone))
        return abs(self.error) / larger if larger else 0.0

    @property
    def passed(self):
        return not self.reason and abs(self.error) <= self.allowed


def settings_of(config):
    found = dict(config.reference)
    missing = [name for name in SETTINGS if name not in found]
    stray = sorted(set(found) - set(SETTINGS))
    if missing or stray:
        raise ReferenceError(f"[reference] in {config.path.name} must hold exactly "
                             f"{', '.join(SETTINGS)}")
    if found["release_steps"] < 1 or found["hold_ohms"] <= 0:
        raise ReferenceError("[reference] needs at least one release step and a positive hold")
    if found["alone_corner"] not in [corner.name for corner in config.corners]:
        raise ReferenceError(f"[reference] alone_corner {found['alone_corner']!r} is not a corner "
                             f"of {config.path.name}")
    return found


# CELL
def members(config, design, extracted=EXTRACTED):
    found = []
    for instance in design.instances:
        cell = config.cell(instance.cell)
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise netlist.NetlistError(f"{path} is missing; run 'make netlists' first")
        subckt = netlist.parse(path, cell.name)
        signals = [port for port in subckt.ports if port not in cell.pg_types]
        if sorted(signals) != sorted(instance.nets):
            raise ReferenceError(f"{instance.name}: the proof netlist connects "
                                 f"{sorted(instance.nets)}, the cell has {sorted(signals)}")
        unknown = [port for port in subckt.ports if port in cell.pg_types
                   and port not in SUPPLY_PINS + (WELL,) + GROUNDS]
        if unknown:
            raise ReferenceError(f"{cell.name}: pg pins {unknown} have no reference level")
        found.append(Member(instance, cell, subckt, path.resolve()))
    return found


def feeders(subckt):
    """{p-channel device in VPB: the one supply its channel reaches through p-channel devices}."""
    stops = set(subckt.ports)
    found = {}
    for device in subckt.devices:
        if device.polarity != "p" or device.bulk != WELL:
            continue
        seen, frontier = set(), [device.drain, device.source]
        while frontier:
            net = frontier.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in stops:
                continue
            for other in subckt.devices:
                if other.polarity == "p" and net in (other.drain, other.source):
                    frontier += [other.drain, other.source]
        supplies = sorted(seen & set(SUPPLY_PINS))
        if len(supplies) != 1:
            raise ReferenceError(f"{subckt.name}: {device.name} reaches supplies "
                                 f"{supplies or 'none'} through p-channel devices")
        found[device.name] = supplies[0]
    return found


def driver_input(subckt, pin):
    """The gate of the inverter that drives an output."""
    drivers = [device for device in subckt.devices if pin in (device.drain, device.source)]
    gates = {device.gate for device in drivers}
    polarities = sorted(device.polarity for device in drivers)
    if len(gates) != 1 or polarities != ["n", "p"]:
        raise ReferenceError(f"{subckt.name}: {pin} is not driven by one inverter "
                             f"({', '.join(device.name for device in drivers) or 'no device'})")
    return gates.pop()


def expected_levels(cell, values):
    """{output: 0 or 1}; a stored output keeps the level the vector names."""
    stored = cell.stored()
    return {pin: values[pin] if pin in stored else evaluate(function, values)
            for pin, function in cell.functions.items()}


def devices(subckt):
    return {device.name: device for device in subckt.devices}


def probe(device):
    return f"@m.x1.{device.name.lower()}.m{device.model}"


def bulk_drawn(record):
    """Current a p-channel device draws from its well; ngspice gives BSIM4 currents in the
    n-channel sense, so the junction currents change sign and GIDL, GISL and impact
    ionisation, which flow from the well into drain or source, count as drawn."""
    return -(record["ibd"] + record["ibs"]) + record["igidl"] + record["igisl"] + record["isub"]


# STATES
def key(values):
    return tuple(sorted(values.items()))


def tag(values):
    """The state's name in the log and its run folder; ngspice echoes a comma as a space."""
    return "+".join(f"{pin}={bit}" for pin, bit in values.items()) or ALWAYS


def label(values):
    return " ".join(f"{pin}={bit}" for pin, bit in values.items()) or ALWAYS


def distinct(walked):
    """The states among the walked values, each once, in the order first walked."""
    found = {}
    for values in walked:
        found.setdefault(key(values), values)
    return list(found.values())


# DECK
def levels(member, values, vdd):
    """{port: V} of every driven port; node 0 is ground."""
    found = {}
    for port in member.subckt.ports:
        if port in SUPPLY_PINS or port == WELL:
            found[port] = vdd
        elif port in GROUNDS:
            found[port] = 0.0
        elif port not in member.cell.functions:
            found[port] = vdd * values[port]
    return found


def hold_nodes(member):
    """Each stored output, then the gate of the inverter that drives it."""
    stored = member.cell.stored()
    return list(stored) + [f"x1.{driver_input(member.subckt, pin)}" for pin in stored]


def hold_levels(member, values, vdd):
    """The level of each hold node, in the order of hold_nodes."""
    stored = member.cell.stored()
    return [vdd * values[pin] for pin in stored] + [vdd * (1 - values[pin]) for pin in stored]


def source_levels(member, values, vdd):
    """[(source, node, V)] of every source of a state, node 0 at ground."""
    found = [(f"V{port}", port, level) for port, level in levels(member, values, vdd).items()]
    found += [(f"Vlevel{number}", f"level{number}", level)
              for number, level in enumerate(hold_levels(member, values, vdd), 1)]
    return found


def digest(*paths):
    found = hashlib.sha256()
    for path in paths:
        found.update(Path(path).read_bytes())
    return found.hexdigest()[:16]


def printed_names(member):
    names = [f"i(v{port.lower()})" for port in member.subckt.ports
             if port not in member.cell.functions]
    names += [f"v({pin.lower()})" for pin in member.cell.functions]
    names += [f"v({port.lower()})" for port in member.subckt.ports
              if port not in member.cell.functions]
    names += [f"v(level{number})" for number in range(1, len(hold_nodes(member)) + 1)]
    by_name = devices(member.subckt)
    names += [f"{probe(by_name[name])}[{field}]"
              for name in feeders(member.subckt) for field in BULK_FIELDS]
    return names


def build_deck(config, corner, member, walked, folder, settings):
    """One session that solves each given state of the cell twice, node 0 at ground and at
    the supply level."""
    vdd = corner.vdd
    models = config.deck_models(corner)
    sources = [(f"V{port}", port) for port in member.subckt.ports
               if port not in member.cell.functions]
    states = []
    for values in walked:
        solves = [{"name": name, "levels": [(source, f"{level - side * vdd:g}")
                                            for source, _, level in source_levels(member, values, vdd)]}
                  for side, name in enumerate(SOLVES)]
        states.append({"label": label(values), "tag": tag(values), "solves": solves})
    names = printed_names(member)
    probes = [name for name in names if name.startswith("@")]
    holds = hold_nodes(member)
    steps = int(settings["release_steps"])
    return spice.render(
        "reference.sp.j2", cell=member.cell.name, corner=corner,
        digest=digest(member.path, models), models=os.path.relpath(models, folder),
        netlist=os.path.relpath(member.path, folder), gmin=f"{corner.gmin:g}",
        reltol=f"{settings['reltol']:g}", vntol=f"{settings['vntol']:g}",
        abstol=f"{settings['abstol']:g}", itl1=int(settings["itl1"]), itl2=int(settings["itl2"]),
        sources=sources, ports=member.subckt.ports, holds=holds,
        hold_ohms=f"{settings['hold_ohms']:g}", release_step=f"{1 / steps:g}",
        last=f"[{steps}]" if holds else "", probes=probes, states=states,
        printed=[names[i:i + PRINT_GROUP] for i in range(0, len(names), PRINT_GROUP)])


# READING
def released(block, member, values, vdd, settings, offset):
    """The printed values of a solve whose node 0 sits offset below ground, or why not."""
    if not block.converged:
        return None, "; ".join(block.failures) or "not converged"
    found = block.values
    if member.cell.stored() and found.get("v(release)") != 0.0:
        return None, (f"the printed point is not the end of the release "
                      f"(v(release) {found.get('v(release)')})")
    missing = [name for name in printed_names(member) if name.lower() not in found]
    if missing:
        return None, f"not printed: {', '.join(missing)}"
    # A block must print its own solve, and an analysis that never ran would leave the plot
    # of the solve before. No two solves of a session set every source alike, so each
    # source's node is checked against the level this solve set.
    for _, node, level in source_levels(member, values, vdd):
        volts = found[f"v({node.lower()})"]
        if abs(volts + offset - level) > settings["vntol"]:
            return None, (f"the printed values are of another solve: {node} at "
                          f"{volts + offset:.4g} V, set to {level:g} V")
    for pin, level in expected_levels(member.cell, values).items():
        volts = found[f"v({pin.lower()})"] + offset
        if abs(volts - level * vdd) > settings["output_pct"] / 100.0 * vdd:
            return None, f"{pin} at {volts:.4g} V, expected {level * vdd:g} V"
    return found, ""


def read(block, supply_block, member, values, vdd, settings):
    """The total from the ground side of the solve with node 0 at ground, and the supplies,
    the well and its split from the solve with node 0 at the supply level."""
    grounded, why = released(block, member, values, vdd, settings, 0.0)
    if grounded is None:
        return Reading(False, why, state=label(values))
    found, why = released(supply_block, member, values, vdd, settings, vdd)
    if found is None:
        return Reading(False, f"with node 0 at the supply: {why}", state=label(values))

    driven = levels(member, values, vdd)
    total = vdd * sum(grounded[f"i(v{port.lower()})"] for port in driven if port in GROUNDS)
    drawn = {port: -found[f"i(v{port.lower()})"] for port in driven}
    supply_side = sum(level * drawn[port] for port, level in driven.items())

    shares = {}
    by_name = devices(member.subckt)
    for name, supply in feeders(member.subckt).items():
        record = {field: found[f"{probe(by_name[name])}[{field}]".lower()] for field in BULK_FIELDS}
        shares[supply] = shares.get(supply, 0.0) + bulk_drawn(record)
    well = drawn.get(WELL, 0.0)
    well_error = sum(shares.values()) - well
    power = {pin: vdd * (drawn[pin] + shares.get(pin, 0.0))
             for pin in member.subckt.ports if pin in SUPPLY_PINS}
    reading = Reading(True, "", total, power, supply_side, well, well_error, label(values))

    bound = max(abs(well) * settings["kcl_pct"] / 100.0, settings["kcl_floor_A"])
    if abs(well_error) > bound:
        reading.passed = False
        reading.reason = (f"device bulk currents add to {sum(shares.values()):.4e} A against "
                          f"I(VPB) {well:.4e} A")
    bound = max(abs(total) * settings["kcl_pct"] / 100.0, vdd * settings["kcl_floor_A"])
    if reading.passed and abs(supply_side - total) > bound:
        reading.passed = False
        reading.reason = (f"the supply side gives {supply_side:.4e} W against {total:.4e} W "
                          f"on the ground side")
    return reading


def read_session(text, member, walked, vdd, settings):
    """({state key: Reading}, the states after the first that did not converge) of a session's
    log. A missing or cut block is an error of the run, never a state that failed."""
    blocks = spice.index_blocks(spice.parse_blocks(text))
    found = {}
    for index, values in enumerate(walked):
        who = f"{member.instance.name} {label(values)}"
        solved = [spice.expected_block(blocks, tag(values), name, who) for name in SOLVES]
        found[key(values)] = read(*solved, member, values, vdd, settings)
        if not all(block.converged for block in solved):
            return found, walked[index + 1:]
    return found, []


# RUNS
def measure(config, corner, group, vector_values, folder, workers=2):
    """{(vector, instance name): Reading}; one ngspice session for each cell, which solves
    every state the vectors walk it in."""
    settings = settings_of(config)
    walked = {member.instance.name: distinct(by_instance[member.instance.name]
                                             for by_instance in vector_values.values())
              for member in group}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {member.instance.name: pool.submit(
                    measure_states, config, corner, member, walked[member.instance.name],
                    Path(folder) / "session" / member.instance.name, settings)
                for member in group}
        by_state = {name: job.result() for name, job in jobs.items()}
    return {(vector, name): by_state[name][key(values)]
            for vector, by_instance in vector_values.items()
            for name, values in by_instance.items()}


def measure_states(config, corner, member, walked, folder, settings):
    """{state key: Reading} of the given states of one cell, solved in one session."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = build_deck(config, corner, member, walked, folder, settings)
    # ngspice exits 1 when the last analysis of the session stopped, which its block reads
    text = spice.run(deck, folder, "reference", reuse=True, exit_codes=(0, 1))
    found, rest = read_session(text, member, walked, corner.vdd, settings)
    # A solve that failed can change the circuit for every solve after it in the session, so
    # the states after it are solved again in a session of their own.
    if rest:
        found |= measure_states(config, corner, member, rest, folder / f"from_{tag(rest[0])}",
                                settings)
    return found


def measure_one(config, corner, member, values, folder, settings):
    """The reading of one state alone in a session."""
    return measure_states(config, corner, member, [values], folder, settings)[key(values)]


# ONE STATE PER SESSION
def alone(config, corner, group, vector_values, folder, readings, workers=2):
    """[Agreement] of every figure of every walked state, read in its cell's session and in a
    session of its own, each held to the reference's KCL bound."""
    settings = settings_of(config)
    jobs = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for member in group:
            name = member.instance.name
            first = {}
            for vector, by_instance in vector_values.items():
                first.setdefault(key(by_instance[name]), (vector, by_instance[name]))
            for vector, values in first.values():
                jobs[(vector, name)] = pool.submit(
                    measure_one, config, corner, member, values,
                    Path(folder) / "alone" / name / tag(values), settings)
        found = {where: job.result() for where, job in jobs.items()}
    agreements = []
    for (vector, name), single in found.items():
        agreements += agree(readings[(vector, name)], single, name, corner.vdd, settings)
    return agreements


def agree(session, single, instance, vdd, settings):
    """Each figure of one state from the two sessions; the bound is kcl_pct of the larger
    reading or the KCL floor at VDD."""
    failed = [f"{where}: {reading.reason}" for where, reading in
              (("in the cell's session", session), ("alone", single)) if not reading.passed]
    if failed:
        return [Agreement(instance, session.state, "total", session.total, single.total,
                          math.nan, "; ".join(failed))]
    figures = [("total", session.total, single.total)]
    figures += [(pin, session.power.get(pin, math.nan), single.power.get(pin, math.nan))
                for pin in sorted(set(session.power) | set(single.power))]
    return [Agreement(instance, session.state, figure, ours, theirs,
                      max(max(abs(ours), abs(theirs)) * settings["kcl_pct"] / 100.0,
                          vdd * settings["kcl_floor_A"]))
            for figure, ours, theirs in figures]
