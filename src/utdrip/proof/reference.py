import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spice, states
from ..liberty.when import evaluate, state_when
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
    inputs = member.subckt.inputs(member.cell.functions)
    if sorted(inputs) != sorted(values):
        raise ValueError(f"{member.instance.name}: vector {vector} sets {sorted(values)}, "
                         f"the cell has inputs {inputs}")
    ordered = {pin: values[pin] for pin in inputs}
    return states.State(
        index=vector, values=ordered,
        label=" ".join(f"{pin}={bit}" for pin, bit in ordered.items()),
        when=state_when(ordered, inputs),
        levels={pin: evaluate(function, ordered) for pin, function in member.cell.functions.items()},
        alters=[f"alter {member.place.source(pin)} dc={states.input_level(bit, vdd):g}"
                for pin, bit in ordered.items()])


def build_deck(config, corner, group, vector_values, folder):
    """vector_values: {vector: {instance name: {pin: bit}}}. One deck holds every instance."""
    vdd = corner.vdd
    instances, probes, names, nodes = [], [], [], []
    digest = hashlib.sha256()
    for member in group:
        digest.update(member.path.read_bytes())
        printed = states.printed_names(member.subckt, member.cell, member.place)
        probes += [name for name in printed if name.startswith("@")]
        names += printed
        nodes += states.free_nodes(member.subckt, member.cell, member.place)
        instances.append({
            "cell": member.cell.name,
            "netlist": os.path.relpath(member.path, folder),
            "instance": member.place.instance,
            "nets": [member.place.net(port) for port in member.subckt.ports],
            "sources": [(member.place.source(pin), member.place.net(pin),
                         f"{states.source_level(pin, vdd):g}")
                        for pin in states.source_pins(member.subckt)],
            "inputs": [(member.place.source(pin), member.place.net(pin))
                       for pin in member.subckt.inputs(member.cell.functions)]})
    groups = [names[i:i + states.PRINT_GROUP] for i in range(0, len(names), states.PRINT_GROUP)]
    vectors = []
    for vector, by_instance in vector_values.items():
        alters = []
        for member in group:
            alters += state_of(member, vector, by_instance[member.instance.name], vdd).alters
        vectors.append({"index": vector, "alters": alters, "print_groups": groups})
    # The netlists' digest goes into the title, so a changed netlist never reuses an old log.
    return spice.render(
        "states.sp.j2", title=f"proof {digest.hexdigest()[:16]}", corner=corner,
        gmin=f"{corner.gmin:g}", models=os.path.relpath(config.deck_models(corner), folder), instances=instances,
        free_nodes=nodes,
        hold_ohms=f"{states.HOLD_OHMS:g}", probes=probes, phases=states.observation_plan(vdd),
        states=vectors, **states.tolerances_of(config))


def measure(config, corner, group, vector_values, folder):
    """{(vector, instance name): Reading} from one ngspice session."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = build_deck(config, corner, group, vector_values, folder)
    blocks = spice.index_blocks(spice.parse_blocks(spice.run(deck, folder, "proof", reuse=True)))
    settings = states.settings_of(config)
    readings = {}
    for member in group:
        view = states.Cellview(member.subckt, member.cell, corner, settings, member.place)
        for vector, by_instance in vector_values.items():
            state = state_of(member, vector, by_instance[member.instance.name], corner.vdd)
            measured = states.measure_state(blocks, view, state)
            readings[(vector, member.instance.name)] = Reading(
                measured.passed, measured.reason, measured.total, measured.power)
    return readings
