import dataclasses
import argparse
import csv
import itertools
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import booking, netlist, screen, spice
from .config import CONFIG, SUPPLY_PINS, load
from .liberty.when import ALWAYS, evaluate, state_when
from .records import BUILD, POWER_PINS, SOURCE_PINS, STATE_COLUMNS, states_path

DEVICE_FIELDS = ("id", "ibd", "ibs", "igidl", "igisl", "isub", "vgs", "vth", "vds")
OBSERVATIONS = ("op", "op_gmin", "op_src", "settle_low", "settle_high")
HOLD_OHMS = 1e3
RELEASE_STEP = 0.0625
LEVEL_LOST = "stored level lost:"
# An operating point or release point that fails Newton iteration is solved again from
# scratch by plain iteration, gmin and source stepping, and last by a transient op whose result
# is always rejected and which has no step count of its own. The transient op is switched off
# in every deck, so a failed point stops at its stepping.
TRANSIENT_OP_OFF = ["optran 1 1 1 0 0 0"]
PRINT_GROUP = 12


@dataclass
class Node:
    name: str
    spice: str
    named: bool = False    # held at a stored level in every observation


@dataclass
class Placement:
    number: int
    suffix: str

    @property
    def instance(self):
        return f"x{self.number}"

    @property
    def prefix(self):
        return f"c{self.number}" if self.suffix else ""

    def net(self, pin):
        return f"{pin}{self.suffix}"

    def source(self, pin):
        return f"V{pin}{self.suffix}"


SINGLE = Placement(1, "")


@dataclass
class State:
    index: str
    values: dict
    label: str
    when: str
    levels: dict
    alters: list
    named: dict = field(default_factory=dict)    # node name: stored level (0 or 1)


# LEVELS
def source_level(pin, vdd, levels=None):
    """Node 0 sits at VPWR: supplies at their level less VDD, so at 0 V on the kit's
    voltage map, and grounds at -VDD. levels gives a supply another level above ground."""
    if pin in SUPPLY_PINS or pin == "VPB":
        return (levels or {}).get(pin, vdd) - vdd
    return -vdd


def input_level(bit, vdd, high=None):
    """A 1 sits at the level of the input's own supply, VDD unless given."""
    return (vdd if high is None else high) - vdd if bit else -vdd


# STATES
def storage(subckt, cell):
    """{net: (output, True when at the output's level)} of every stored output."""
    found = {}
    for output in cell.stored():
        for net, same in netlist.storage_nodes(subckt, output).items():
            found[net] = (output, same)
    return found


def dropped(cell, values, memory):
    """Why an input and stored-level combination can't be held, or ''."""
    if not cell.latch:
        return ""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    if values[enable] == 1 and memory[cell.latch["state"]] != values[data]:
        return f"{enable}=1 makes the latch transparent, so the stored level follows {data}"
    return ""


def combinations(subckt, cell):
    """(number, input values, stored values, reason dropped) of every combination."""
    inputs = subckt.inputs(cell.functions)
    variables = [cell.latch["state"]] if cell.stored() else []
    for number, bits in enumerate(itertools.product((0, 1), repeat=len(inputs) + len(variables))):
        values = dict(zip(inputs, bits))
        memory = dict(zip(variables, bits[len(inputs):]))
        yield number, values, memory, dropped(cell, values, memory)


def enumerate_states(subckt, cell, vdd, place=SINGLE, levels=None):
    inputs = subckt.inputs(cell.functions)
    highs = {pin: (levels or {}).get(cell.power_of(pin)) for pin in inputs}
    stored = list(cell.stored())
    nets = storage(subckt, cell) if stored else {}
    states = []
    for number, values, memory, reason in combinations(subckt, cell):
        if reason:
            continue
        levels = {pin: evaluate(function, values | memory)
                  for pin, function in cell.functions.items()}
        shown = values | {pin: levels[pin] for pin in stored}
        named = {pin: levels[pin] for pin in stored}
        named |= {net: levels[output] if same else 1 - levels[output]
                  for net, (output, same) in nets.items()}
        states.append(State(
            index=f"{place.prefix}s{number}", values=values,
            label=" ".join(f"{pin}={bit}" for pin, bit in shown.items()) or ALWAYS,
            when=state_when(shown, inputs + stored), levels=levels,
            alters=[f"alter {place.source(pin)} dc={input_level(bit, vdd, highs[pin]):g}"
                    for pin, bit in values.items()],
            named=named))
    return states


def dropped_states(subckt, cell):
    """(label, reason) of every combination that is not a legal state."""
    stored = list(cell.stored())
    found = []
    for _, values, memory, reason in combinations(subckt, cell):
        if reason:
            shown = values | {pin: memory[cell.functions[pin]] for pin in stored}
            found.append((" ".join(f"{pin}={bit}" for pin, bit in shown.items()), reason))
    return found


def source_pins(subckt):
    return [pin for pin in subckt.ports if pin in SOURCE_PINS]


def free_nodes(subckt, cell, place=SINGLE):
    named = set(cell.stored()) | (set(storage(subckt, cell)) if cell.stored() else set())
    nodes = [Node(pin, place.net(pin), pin in named) for pin in cell.functions]
    nodes += [Node(node, f"{place.instance}.{node}", node in named)
              for node in subckt.inner_nodes()]
    return nodes


def printed_names(subckt, cell, place):
    names = [f"i({place.source(pin)})" for pin in source_pins(subckt)]
    names += [f"v({node.spice})" for node in free_nodes(subckt, cell, place)]
    names += [f"{device.probe(place.instance)}[{name}]"
              for device in subckt.devices for name in DEVICE_FIELDS]
    return names


# DECK
def observation_plan(vdd, resolve_only=False, named=False):
    """With named nodes every observation is a release from the stored level; the op
    observations hold only those nodes and leave the rest free."""
    # A literal index reads the last sweep point far faster than length(); v(hold) is
    # printed with it and must read 0, so a sweep of another length is caught.
    last = f"[{round(1 / RELEASE_STEP)}]"
    release = f"dc Vhold 1 0 -{RELEASE_STEP}"
    op = {"name": "op", "start": None, "analysis": "op", "suffix": "", "after": []}
    if named:
        op.update(analysis=release, suffix=last, after=["alter Vhold dc=0"])
    if resolve_only:
        return [{"title": "PLAIN", "setup": [], "observations": [op]}]
    settles = [
        {"name": "settle_low", "start": f"{-vdd:g}", "analysis": release, "suffix": last,
         "after": ["alter Vhold dc=0"]},
        {"name": "settle_high", "start": "0", "analysis": release, "suffix": last,
         "after": ["alter Vhold dc=0"]},
    ]
    return [
        {"title": "PLAIN", "setup": [], "observations": [op]},
        {"title": "SETTLED FROM HELD STARTS", "setup": [], "observations": settles},
        # noopiter sends op straight to gmin stepping. A dc sweep steps gmin only at a point
        # where Newton iteration fails, so under noopiter a release still repeats op.
        {"title": "GMIN STEPPING", "setup": ["option noopiter"],
         "observations": [dict(op, name="op_gmin")]},
        {"title": "SOURCE STEPPING", "setup": ["option gminsteps=0"],
         "observations": [dict(op, name="op_src")]},
    ]


def deck_instance(cell, subckt, netlist_text, place, vdd, levels=None):
    """One instance of a states deck: its netlist, nets, supply sources and input sources."""
    return {
        "cell": cell.name, "netlist": netlist_text, "instance": place.instance,
        "nets": [place.net(port) for port in subckt.ports],
        "sources": [(place.source(pin), place.net(pin), f"{source_level(pin, vdd, levels):g}")
                    for pin in source_pins(subckt)],
        "inputs": [(place.source(pin), place.net(pin)) for pin in subckt.inputs(cell.functions)]}


def print_groups(names):
    return [names[i:i + PRINT_GROUP] for i in range(0, len(names), PRINT_GROUP)]


def build_deck(config, corner, entries, gmin, tolerances, resolve_only=False, whole=False,
               levels=None):
    """entries: [(cell, subckt, netlist path)]; more than one only for the resolution run."""
    if len(entries) != 1 and not resolve_only:
        raise ValueError("a states deck holds exactly one cell")
    vdd = corner.vdd
    instances, states, probes, holds = [], [], [], []
    for number, (cell, subckt, netlist_path) in enumerate(entries, 1):
        place = SINGLE if len(entries) == 1 else Placement(number, f"_{number}")
        names = printed_names(subckt, cell, place)
        probes += [name for name in names if name.startswith("@")]
        groups = print_groups(names)
        instances.append(deck_instance(cell, subckt, str(netlist_path), place, vdd, levels))
        held = [node for node in free_nodes(subckt, cell, place) if node.named or not resolve_only]
        index = {node.name: number for number, node in enumerate(held, len(holds) + 1)}
        holds += held
        for state in enumerate_states(subckt, cell, vdd, place, levels):
            states.append({"index": state.index, "alters": state.alters, "print_groups": groups,
                           "holds": hold_alters(state, index, vdd)})
    named = any(node.named for node in holds)
    return spice.render(
        "states.sp.j2", title=" ".join(cell.name for cell, _, _ in entries), corner=corner,
        gmin=f"{gmin:g}", models=config.deck_models(corner, whole), instances=instances,
        free_nodes=holds, named=named,
        hold_ohms=f"{HOLD_OHMS:g}", probes=probes,
        **iteration_limits(config.solver, named), limits=TRANSIENT_OP_OFF,
        phases=observation_plan(vdd, resolve_only, named), states=states, **tolerances)


def hold_alters(state, index, vdd):
    """The start source of every named node set to its stored level."""
    return [f"alter Vstart{index[name]} dc={input_level(level, vdd):g}"
            for name, level in state.named.items()]


# DECKS OF OTHER STAGES
@dataclass
class Placed:
    nodes: list          # free nodes, in the order of their start sources
    names: list          # printed names
    instance: dict
    tolerances: dict

    @property
    def named(self):
        return any(node.named for node in self.nodes)

    def holds(self, state, vdd):
        index = {node.name: number for number, node in enumerate(self.nodes, 1)}
        return hold_alters(state, index, vdd)


def place_alone(config, cell, subckt, netlist_path, vdd):
    """A cell placed alone as in its states deck, for a deck of another stage."""
    return Placed(free_nodes(subckt, cell), printed_names(subckt, cell, SINGLE),
                  deck_instance(cell, subckt, str(netlist_path), SINGLE, vdd),
                  tolerances_of(config))


# MEASUREMENT
def read_observation(block, subckt, nodes, state, vdd, output_pct, place=SINGLE, highs=None):
    """nodes: the free nodes of the placed cell; highs: the level of a 1 on an output whose
    supply is not at VDD."""
    if not block.converged:
        return None, "; ".join(block.failures) or "not converged"
    # a release steps gmin only where Newton iteration fails, so only an op must show it
    if block.observation == "op_gmin" and not state.named and not block.gmin_stepped:
        return None, "no gmin stepping in the log"
    values = block.values
    if block.observation.startswith("settle") and values.get("v(hold)") != 0.0:
        return None, f"the printed point is not the end of the release (v(hold) {values.get('v(hold)')})"
    drawn = {}
    for pin in source_pins(subckt):
        key = f"i({place.source(pin).lower()})"
        if key not in values:
            return None, f"no {key} printed"
        drawn[pin] = -values[key]
    levels = {}
    for node in nodes:
        key = f"v({node.spice.lower()})"
        if key not in values:
            return None, f"no {key} printed"
        levels[node.name] = values[key]
    for name, level in state.named.items():
        above_ground = levels[name] + vdd
        if abs(above_ground - level * vdd) > output_pct / 100.0 * vdd:
            return None, f"{LEVEL_LOST} {name} at {above_ground:.4g} V, expected {level * vdd:g} V"
    for pin, level in state.levels.items():
        above_ground = levels[pin] + vdd
        expected = level * (highs or {}).get(pin, vdd)
        if abs(above_ground - expected) > output_pct / 100.0 * vdd:
            return None, f"{pin} at {above_ground:.4g} V, expected {expected:g} V"
    devices = {}
    for device in subckt.devices:
        record = {}
        for name in DEVICE_FIELDS:
            key = f"{device.probe(place.instance)}[{name}]"
            if key not in values:
                return None, f"no {key} printed"
            record[name] = values[key]
        devices[device.name] = record
    return {"drawn": drawn, "nodes": levels, "devices": devices}, ""


def power_pins(drawn):
    """VGND and VNB currents are left out: with node 0 at the supply they carry roundoff only."""
    return {pin: value for pin, value in drawn.items() if pin in POWER_PINS}


def is_off(record):
    return max(record["vgs"], record["vgs"] - record["vds"]) < record["vth"]


def device_total(record):
    return sum(abs(record[name]) for name in ("id", "ibd", "ibs", "igidl", "igisl"))


class Cellview:
    def __init__(self, subckt, cell, corner, settings, place=SINGLE, levels=None):
        self.place = place
        self.subckt = subckt
        self.cell = cell
        self.corner = corner
        self.settings = settings
        self.levels = levels
        outputs = list(cell.functions)
        self.feeds = {device.name: netlist.feeding_supply(subckt, device, outputs)
                      for device in subckt.devices if device.polarity == "p"}
        self.stacks = netlist.stacks(subckt, outputs)
        self.nodes = free_nodes(subckt, cell, place)
        # Only the devices in VPB share its current; a body on a supply draws from it directly.
        self.in_vpb = [device for device in subckt.devices
                       if device.polarity == "p" and device.bulk == "VPB"]

    def observe(self, block, state):
        """(observation, booking, reason) of one log block."""
        highs = {pin: self.levels[self.cell.power_of(pin)] for pin in self.cell.functions
                 if self.cell.power_of(pin) in (self.levels or {})}
        observation, reason = read_observation(
            block, self.subckt, self.nodes, state, self.corner.vdd, self.settings["output_pct"],
            self.place, highs)
        if observation is None:
            return None, None, reason
        pfets = [(booking.bulk_current(observation["devices"][device.name], "p"),
                  self.feeds[device.name])
                 for device in self.in_vpb]
        try:
            booked = booking.book(observation["drawn"], self.corner.vdd, pfets,
                                  self.settings["split_pct"], self.settings["split_floor_A"],
                                  self.levels)
        except booking.BookingError as error:
            return None, None, str(error)
        return observation, booked, ""

    def judge(self, state, values):
        """(booking, reason) of values printed outside a states deck, checked and booked as
        a converged observation; a reading that fails the check has no booking. The reading
        is not taken as a settle, so the caller must check that its release ended."""
        _, booked, reason = self.observe(spice.Block(state.index, "reading", values=values,
                                                     closed=True), state)
        return booked, reason


@dataclass
class Measured:
    passed: bool
    reason: str
    accepted: int
    power: dict              # W per supply pin, median of the kept observations
    total: float             # W
    screened: dict           # A per power pin
    representative: dict     # the kept observation nearest the median total
    observation_rows: list
    kept_level: str = ""     # converged observations that kept the stored level, of all converged


def measure_state(by_key, view, state):
    """Every observation of one state, its screen and its booking."""
    cell, corner, settings = view.cell, view.corner, view.settings
    accepted, bookings, rejected, observation_rows = {}, {}, [], []
    held, converged = 0, 0
    for name in OBSERVATIONS:
        block = spice.expected_block(by_key, state.index, name, f"{cell.name} {state.label}")
        observation, booked, reason = view.observe(block, state)
        converged += block.converged
        held += block.converged and not reason.startswith(LEVEL_LOST)
        if observation is None:
            rejected.append(f"{name}: {reason}")
        else:
            accepted[name], bookings[name] = observation, booked
        observation_rows.append({
            "corner": corner.name, "cell": cell.name, "state": state.label,
            "observation": name, "accepted": observation is not None, "reason": reason,
            **{f"current_{pin}_A": (observation["drawn"].get(pin, "") if observation else "")
               for pin in POWER_PINS}})

    # In a latch an inner node left between two off devices can settle anywhere, so its
    # level is screened with the currents.
    inner, floors = [], {}
    if cell.stored():
        inner = [node.name for node in view.nodes if not node.named
                 and node.name not in cell.functions]
        floors = {f"node {name}": settings["node_floor_V"] for name in inner}
    screened = screen.screen(
        {name: power_pins(accepted[name]["drawn"])
         | {f"node {node}": accepted[name]["nodes"][node] + corner.vdd for node in inner}
         for name in accepted},
        settings["range_pct"], settings["floor_A"], settings["min_accepted"], floors)
    currents = {pin: value for pin, value in screened.values.items() if pin in POWER_PINS}
    kept_level = f"{held}/{converged}"
    if not screened.passed:
        return Measured(False, "; ".join([screened.reason] + rejected), len(screened.kept),
                        {}, None, {}, None, observation_rows, kept_level)
    kept = [bookings[name] for name in screened.kept]
    power = {pin: statistics.median(b.power[pin] for b in kept) for pin in kept[0].power}
    total = statistics.median(b.total for b in kept)
    representative = min(screened.kept, key=lambda name: abs(bookings[name].total - total))
    return Measured(True, "", len(screened.kept), power, total, currents,
                    accepted[representative], observation_rows, kept_level)


def analyse(blocks, coarse_blocks, view, states):
    by_key = spice.index_blocks(blocks)
    coarse = spice.index_blocks(coarse_blocks)
    cell, corner, settings = view.cell, view.corner, view.settings
    rows, observation_rows = [], []
    for state in states:
        measured = measure_state(by_key, view, state)
        observation_rows += measured.observation_rows
        row = {column: "" for column in STATE_COLUMNS}
        row.update(corner=corner.name, cell=cell.name, state=state.label, when=state.when,
                   vdd=corner.vdd, accepted=measured.accepted,
                   kept_level=measured.kept_level if cell.stored() else "")
        if not measured.passed:
            row.update(status="fail", reason=measured.reason)
            rows.append(row)
            continue

        power, total = dict(measured.power), measured.total
        devices = measured.representative["devices"]
        off = [device for device in view.subckt.devices if is_off(devices[device.name])]
        leaking = max(off, key=lambda device: device_total(devices[device.name]), default=None)
        dominant = []
        for key, members in view.stacks.items():
            candidates = [device for device in members if device in off]
            if candidates:
                top = max(candidates, key=lambda device: abs(devices[device.name]["id"]))
                dominant.append(f"{key}:{top.name}")
        stack = ""
        if leaking is None and view.subckt.devices:
            leaking, stack = conducting(view, devices)

        # A state whose run at ten times gmin does not converge keeps its screened figure,
        # with every share unresolved and no zero-gmin figure.
        try:
            coarse_power, coarse_nodes = resolution(view, coarse, state)
        except Unresolved as error:
            coarse_power, coarse_nodes, failure = None, None, str(error)
        else:
            failure = ""
        closed, move = [], None
        if failure:
            unresolved = list(power)
            # Below the floor only the two runs together show that a share has no DC path,
            # so a signed roundoff can be neither zeroed nor written.
            signed = {pin: value for pin, value in power.items() if value < 0}
            if total < 0:
                signed["the total"] = total
            if signed:
                row.update(status="fail", resolution_failed=failure, reason=(
                    f"{failure}; so no share under the resolve floor can be shown to have no "
                    f"DC path, and " + ", ".join(f"{pin} reads {value:.4g} W"
                                                 for pin, value in signed.items())))
                rows.append(row)
                continue
        else:
            closed = no_dc_path(power, coarse_power, settings["resolve_floor_W"])
            for pin in closed:
                power[pin] = 0.0
            if closed and len(closed) == len(power):
                total = 0.0
            unresolved = unresolved_pins(power, coarse_power, settings["resolve_floor_W"])
            move = node_move(measured.representative["nodes"], coarse_nodes)
        row.update(status="pass", total_W=total, dominant=";".join(dominant),
                   unresolved=" ".join(unresolved), node_move_V="" if move is None else move,
                   no_dc_path=" ".join(closed), conducting_stack=stack,
                   resolution_failed=failure)
        if not failure:
            for pin, value in zero_gmin(power, coarse_power, move, unresolved).items():
                row[f"zero_gmin_{pin}_W"] = value
        for pin, value in power.items():
            row[f"power_{pin}_W"] = value
        for pin, value in measured.screened.items():
            row[f"current_{pin}_A"] = value
        if leaking is not None:
            row.update(leaking_device=leaking.name, leaking_model=leaking.model,
                       leaking_w_um=leaking.width, leaking_l_um=leaking.length,
                       leaking_current_A=device_total(devices[leaking.name]))
        rows.append(row)
    return rows, observation_rows


# RESOLUTION AT TEN TIMES GMIN
MOVE_LIMIT_V = 1e-3


class Unresolved(Exception):
    """The run at ten times gmin printed the state but did not converge or was refused."""


def resolution(view, blocks, state):
    """Booked power (W) and free-node levels of a state in the run at ten times gmin. A block
    missing from the log or cut is an error; one that did not converge raises Unresolved."""
    coarse_state, = [item for item in enumerate_states(view.subckt, view.cell, view.corner.vdd,
                                                        view.place) if item.label == state.label]
    label = f"{view.cell.name} {state.label} at ten times gmin"
    block = spice.expected_block(blocks, coarse_state.index, "op", label)
    observation, booked, reason = view.observe(block, coarse_state)
    if observation is None:
        raise Unresolved(f"{label}: {reason}")
    return booked.power, observation["nodes"]


def unresolved_pins(power, coarse_power, floor):
    """Pins whose share moves by 5% or the floor when gmin is ten times larger."""
    return [pin for pin, value in power.items()
            if abs(coarse_power[pin] - value) >= max(0.05 * abs(value), floor)]


def no_dc_path(power, coarse_power, floor):
    """Pins whose share stays under the floor at both gmin values: the models give them no DC
    path, and what they read is roundoff of either sign."""
    return [pin for pin, value in power.items()
            if abs(value) < floor and abs(coarse_power[pin]) < floor]


def conducting(view, devices):
    """(device, stack key) of a state with no off device: the device with the largest Vds and
    the stack that holds it."""
    device = max(view.subckt.devices, key=lambda item: (abs(devices[item.name]["vds"]),
                                                        device_total(devices[item.name])))
    key, = [key for key, members in view.stacks.items() if device in members]
    return device, key


def node_move(nodes, coarse_nodes):
    """Largest move (V) of any free node between gmin and ten times gmin; None for a cell
    with no free node."""
    if sorted(nodes) != sorted(coarse_nodes):
        raise ValueError(f"free nodes differ between the runs: {sorted(nodes)} against "
                         f"{sorted(coarse_nodes)}")
    if not nodes:
        return None
    return max(abs(coarse_nodes[name] - value) for name, value in nodes.items())


def zero_gmin(power, coarse_power, move, pins):
    """I0 = I(g) - (I(10g) - I(g)) / 9, in W, for the given pins; none when a node moved."""
    if move is not None and move >= MOVE_LIMIT_V:
        return {}
    return {pin: power[pin] - (coarse_power[pin] - power[pin]) / 9.0 for pin in pins}


# RUNS
def heaviest_first(cells):
    """Cells in the order a pool should take them: a cell that holds a level first, its
    releases being the slowest sessions, then by drive strength, so that the longest session
    does not start last and leave a core idle."""
    def drive(cell):
        tail = cell.short.rsplit("_", 1)[-1]
        return int(tail) if tail.isdigit() else 1
    return sorted(cells, key=lambda cell: (not cell.stored(), -drive(cell)))


def settings_of(config):
    settings = dict(config.screen)
    settings["resolve_floor_W"] = config.solver["resolve_floor_W"]
    return settings


def iteration_limits(settings, held=False):
    """Newton limits of an operating point (itl1) and of each sweep step (itl2); a deck that
    releases a stored level takes itl2_held."""
    return {"itl1": int(settings["itl1"]),
            "itl2": int(settings["itl2_held" if held else "itl2"])}


def tolerances_of(config, overrides=None):
    tolerances = {name: config.solver[name] for name in ("reltol", "vntol", "abstol")}
    tolerances.update(overrides or {})
    return {name: f"{value:g}" for name, value in tolerances.items()}


def simulate(config_path, corner_name, cell_names, run_root, gmin, tolerances=None,
             netlists=BUILD / "netlists", resolve_only=False, reuse=False, whole=False,
             levels=None, vpwr=None):
    """One ngspice session; returns its parsed blocks and seconds taken. vpwr puts VPWR, and
    node 0 with it, at another level than the corner's VDD."""
    config = load(config_path)
    if isinstance(cell_names, str):
        cell_names = [cell_names]
    entries = []
    for name in cell_names:
        corner, cell, subckt, netlist_path = netlist.prepare(config, corner_name, name, netlists)
        entries.append((cell, subckt, netlist_path))
    if vpwr is not None:
        corner = dataclasses.replace(corner, vdd=vpwr)
    deck = build_deck(config, corner, entries, gmin, tolerances_of(config, tolerances),
                      resolve_only, whole, levels)
    kind = ("resolve" if resolve_only else "states") + ("_whole" if whole else "")
    who = "all" if len(entries) > 1 else entries[0][0].short
    folder = Path(run_root) / f"{corner.name}__{who}__{kind}__{gmin:g}"
    started = time.monotonic()
    # With the transient op off a failed point stops its analysis, and ngspice exits 1 when
    # that is the session's last; every block's messages are read.
    log = spice.run(deck, folder, kind, reuse, exit_codes=(0, 1))
    return spice.parse_blocks(log), time.monotonic() - started


def measure(config_path, corner_name, cell_name, blocks, coarse_blocks,
            netlists=BUILD / "netlists"):
    config = load(config_path)
    corner, cell, subckt, _ = netlist.prepare(config, corner_name, cell_name, netlists)
    settings = settings_of(config)
    view = Cellview(subckt, cell, corner, settings)
    return analyse(blocks, coarse_blocks, view, enumerate_states(subckt, cell, corner.vdd))


def write_table(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: _format(row.get(column, "")) for column in columns})


def _format(value):
    if isinstance(value, float):
        return f"{value + 0.0:.10g}"
    return value


def write_merged(path, rows, columns, cells, order):
    """Write the rows of the cells just measured over their old rows, keeping every other
    cell's rows of an earlier run, in configuration order."""
    kept = []
    if path.is_file() and set(order) - set(cells):
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != list(columns):
                raise ValueError(f"{path} has columns {reader.fieldnames}, not {list(columns)}")
            kept = [row for row in reader if row["cell"] not in cells]
    stray = sorted({row["cell"] for row in kept} - set(order))
    if stray:
        raise ValueError(f"{path} holds rows of cells that are not configured: {stray}")
    rank = {cell: index for index, cell in enumerate(order)}
    merged = sorted(kept + list(rows), key=lambda row: rank[row["cell"]])
    write_table(path, merged, columns)


OBSERVATION_COLUMNS = (["corner", "cell", "state", "observation", "accepted", "reason"]
                       + [f"current_{pin}_A" for pin in POWER_PINS])


def run_corners(config_path, corners, cells, workers, build=BUILD, netlists=None,
                whole=False, merge=True):
    """Two sessions per cell and corner, its states and its resolution run at ten times gmin.
    Without merge the tables hold the cells of this run alone."""
    config = load(config_path)
    run_root = Path(build) / "run" / "states"
    netlists = Path(netlists) if netlists else Path(build) / "netlists"
    jobs = {}
    # each corner measures the cells of the libraries characterised there
    here = {corner: [cell for cell in cells
                     if cell in {item.name for item in config.cells_at(corner)}]
            for corner in corners}
    order = [(corner, cell.name) for cell in heaviest_first(config.cells)
             for corner in corners if cell.name in here[corner]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        # A session of every cell of a corner solves them all at each point, a cost that
        # grows with the square of the cells, so each cell's resolution run is its own.
        for corner, cell in order:
            gmin = config.corner(corner).gmin
            jobs[(corner, cell)] = pool.submit(
                simulate, config_path, corner, cell, run_root, gmin, None, netlists, False,
                False, whole)
            jobs[(corner, cell, "resolve")] = pool.submit(
                simulate, config_path, corner, cell, run_root, 10 * gmin, None, netlists,
                True, False, whole)

        results = {}
        for corner in corners:
            if not here[corner]:
                continue
            for cell in here[corner]:
                blocks, seconds = jobs[(corner, cell)].result()
                coarse, coarse_seconds = jobs[(corner, cell, "resolve")].result()
                rows, observation_rows = measure(config_path, corner, cell, blocks, coarse,
                                                 netlists)
                failed = [row["state"] for row in rows if row["status"] != "pass"]
                print(f"states: {corner} {config.cell(cell).short}: {len(rows)} states, "
                      f"{len(failed)} failed{' (' + ', '.join(failed) + ')' if failed else ''}, "
                      f"{seconds:.1f} s, at ten times gmin {coarse_seconds:.1f} s", flush=True)
                results[(corner, cell)] = (rows, observation_rows)

    order = [cell.name for cell in config.cells]
    for corner in corners:
        if not here[corner]:
            continue
        if not merge:
            order = here[corner]
        rows = [row for cell in here[corner] for row in results[(corner, cell)][0]]
        observation_rows = [row for cell in here[corner] for row in results[(corner, cell)][1]]
        write_merged(states_path(corner, Path(build)), rows, STATE_COLUMNS, cells, order)
        write_merged(Path(build) / "states" / f"{corner}_observations.csv", observation_rows,
                     OBSERVATION_COLUMNS, cells, order)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip states")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--plain", action="store_true",
                        help="the kit's plain netlists, in build/plain, as a study")
    parser.add_argument("--every-cell", action="store_true",
                        help="run the plain netlist study on every cell, not the study sample")
    parser.add_argument("--whole-models", action="store_true",
                        help="load the kit's whole model section, to time it against the "
                             "generated file; writes under build/whole")
    args = parser.parse_args(argv)
    config = load(args.config)
    # the plain netlist study is graded against the kit, so only where it ships a table
    corners = args.corner or (config.plain_corners() if args.plain
                              else [corner.name for corner in config.corners])
    if args.plain and not config.spice:
        print("states: the library has no plain SPICE, so there is no plain netlist study")
        return 0
    if args.every_cell and not args.plain:
        print("states: --every-cell applies to the plain netlist study, and the states stage "
              "runs every cell anyway", file=sys.stderr)
        return 2
    cells = args.cell or [cell.name for cell in config.cells]
    build, netlists = BUILD, None
    if args.plain:
        build = BUILD / "plain"
        cells = args.cell or [cell.name for cell in config.studied(args.every_cell)]
        print(f"states: plain netlist study on {len(cells)} of {len(config.cells)} cells"
              f"{'' if args.every_cell else ', the study sample'}", flush=True)
    if args.whole_models:
        build, netlists = BUILD / "whole", BUILD / "netlists"
    started = time.monotonic()
    # The plain tables hold exactly the cells of the last plain run, so that compare never
    # grades an older run's rows of a cell left out since.
    results = run_corners(args.config, corners, cells, args.jobs, build, netlists,
                          args.whole_models, merge=not args.plain)
    failed = [f"{corner} {config.cell(cell).short} {row['state']}"
              for (corner, cell), (rows, _) in results.items()
              for row in rows if row["status"] != "pass"]
    print(f"states: {len(results)} cell-corners in {time.monotonic() - started:.1f} s wall, "
          f"{len(failed)} failed states")
    if args.plain and failed:
        print("states: the plain states that failed are reported in compare's plain netlist "
              "section: " + "; ".join(failed), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
