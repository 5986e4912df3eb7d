import dataclasses
import hashlib
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spice, states
from ..records import BUILD

EXTRACTED = BUILD / "extracted"


@dataclass
class Member:
    """One proof instance as the reference deck places it."""
    instance: object
    cell: object
    subckt: object
    path: Path
    place: states.Placement


@dataclass
class Reading:
    passed: bool
    reason: str
    total: float         # W
    power: dict          # W per supply pin


def members(config, design, extracted=EXTRACTED):
    found = []
    for number, instance in enumerate(design.instances, 1):
        cell = config.cell(instance.cell)
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise netlist.NetlistError(f"{path} is missing; run 'make netlists' first")
        subckt = netlist.parse(path, cell.name)
        netlist.check_pins(subckt, cell)
        found.append(Member(instance, cell, subckt, path.resolve(),
                            states.Placement(number, f"_{number}")))
    return found


def state_of(member, vector, values, vdd):
    """The legal state an instance is in under one vector, named by the vector."""
    for state in states.enumerate_states(member.subckt, member.cell, vdd, member.place):
        if shown(member.cell, state) == values:
            return dataclasses.replace(state, index=vector)
    raise ValueError(f"{member.instance.name}: vector {vector} sets {values}, which is no legal "
                     f"state of {member.cell.name}")


def shown(cell, state):
    """Inputs and stored outputs of a state, as a vector sets them."""
    return state.values | {pin: state.levels[pin] for pin in cell.stored()}


def build_deck(config, corner, group, vector_values, folder):
    """vector_values: {vector: {instance name: {pin: bit}}}; the deck holds the given instances."""
    vdd = corner.vdd
    instances, probes, names, nodes, index = [], [], [], [], {}
    digest = hashlib.sha256()
    for member in group:
        digest.update(member.path.read_bytes())
        printed = states.printed_names(member.subckt, member.cell, member.place)
        probes += [name for name in printed if name.startswith("@")]
        names += printed
        found = states.free_nodes(member.subckt, member.cell, member.place)
        index[member.instance.name] = {node.name: len(nodes) + number
                                       for number, node in enumerate(found, 1)}
        nodes += found
        instances.append(states.deck_instance(member.cell, member.subckt,
                                              os.path.relpath(member.path, folder),
                                              member.place, vdd))
    groups = states.print_groups(names)
    vectors = []
    for vector, by_instance in vector_values.items():
        alters, holds = [], []
        for member in group:
            state = state_of(member, vector, by_instance[member.instance.name], vdd)
            alters += state.alters
            holds += states.hold_alters(state, index[member.instance.name], vdd)
        vectors.append({"index": vector, "alters": alters, "print_groups": groups,
                        "holds": holds})
    named = any(node.named for node in nodes)
    # The netlists' digest goes into the title, so a changed netlist never reuses an old log.
    return spice.render(
        "states.sp.j2", title=f"proof {digest.hexdigest()[:16]}", corner=corner,
        gmin=f"{corner.gmin:g}", models=os.path.relpath(config.deck_models(corner), folder), instances=instances,
        free_nodes=nodes,
        named=named, hold_ohms=f"{states.HOLD_OHMS:g}", probes=probes,
        phases=states.observation_plan(vdd, named=named), states=vectors,
        **states.tolerances_of(config))


def measure(config, corner, group, vector_values, folder, workers=2):
    """{(vector, instance name): Reading}, one ngspice session for each instance, so that a
    convergence failure of one cell can't reject another cell's observations."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure_member, config, corner, member, vector_values,
                            Path(folder) / member.instance.name)
                for member in group]
        readings = {}
        for job in jobs:
            readings.update(job.result())
    return readings


def measure_member(config, corner, member, vector_values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = build_deck(config, corner, [member], vector_values, folder)
    blocks = spice.index_blocks(spice.parse_blocks(spice.run(deck, folder, "proof", reuse=True)))
    view = states.Cellview(member.subckt, member.cell, corner, states.settings_of(config),
                           member.place)
    readings = {}
    for vector, by_instance in vector_values.items():
        state = state_of(member, vector, by_instance[member.instance.name], corner.vdd)
        measured = states.measure_state(blocks, view, state)
        readings[(vector, member.instance.name)] = Reading(
            measured.passed, measured.reason, measured.total, measured.power)
    return readings
