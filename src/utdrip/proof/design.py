import csv
import re
from dataclasses import dataclass
from pathlib import Path

from ..config import ROOT
from ..liberty.when import ALWAYS

NETLIST = ROOT / "proof" / "lpflow_cells.v"
VECTORS = ROOT / "proof" / "vectors.csv"

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);", re.S)
DECLARATION = re.compile(r"^\s*(input|output)\s+(\w+)\s*;\s*$", re.M)
INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


class DesignError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict           # pin: port


@dataclass
class Design:
    module: str
    inputs: list
    outputs: list
    instances: list


@dataclass
class Case:
    """One instance in one vector."""
    vector: str
    instance: Instance
    values: dict         # input pin: 0 or 1

    @property
    def label(self):
        return " ".join(f"{pin}={bit}" for pin, bit in self.values.items()) or ALWAYS


def key(values):
    return tuple(sorted(values.items()))


# NETLIST
def read_netlist(path=NETLIST):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    module = MODULE.search(text)
    if module is None:
        raise DesignError(f"{path}: no module header")
    ports = [port.strip() for port in module.group(2).split(",") if port.strip()]
    directions = {name: kind for kind, name in DECLARATION.findall(text)}
    undeclared = [port for port in ports if port not in directions]
    if undeclared:
        raise DesignError(f"{path}: ports without a direction: {', '.join(undeclared)}")
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        nets = dict(CONNECTION.findall(body))
        # a cell with no signal pin is instantiated with no connection at all
        if not nets and body.strip():
            raise DesignError(f"{path}: instance {name} has no named connection")
        instances.append(Instance(name, cell, nets))
    if not instances:
        raise DesignError(f"{path}: no cell instance")
    return Design(module.group(1), [port for port in ports if directions[port] == "input"],
                  [port for port in ports if directions[port] == "output"], instances)


def check_netlist(design, config, characterised=None):
    """One instance of each cell characterised at the corner, and every input on a port of its
    own."""
    characterised = config.cells if characterised is None else characterised
    cells = [instance.cell for instance in design.instances]
    for cell in characterised:
        if cells.count(cell.name) != 1:
            raise DesignError(f"{cell.name} has {cells.count(cell.name)} instances, not one")
    unknown = sorted(set(cells) - {cell.name for cell in characterised})
    if unknown:
        raise DesignError(f"instances of cells that are not characterised here: "
                          f"{', '.join(unknown)}")
    seen = {}
    for instance in design.instances:
        cell = config.cell(instance.cell)
        for pin, net in instance.nets.items():
            wanted = design.outputs if pin in cell.functions else design.inputs
            if net not in wanted:
                raise DesignError(f"{instance.name}.{pin} is on {net}, which is not a module "
                                  f"{'output' if pin in cell.functions else 'input'}")
            if net in seen:
                raise DesignError(f"{instance.name}.{pin} shares {net} with {seen[net]}")
            seen[net] = f"{instance.name}.{pin}"
    unused = [port for port in design.inputs + design.outputs if port not in seen]
    if unused:
        raise DesignError(f"ports on no pin: {', '.join(unused)}")


def leave_out(netlist_path, vectors_path, cells, folder):
    """(netlist, vectors) written to folder without the instances of the given cells and
    without their ports."""
    design = read_netlist(netlist_path)
    gone = [instance for instance in design.instances if instance.cell in cells]
    ports = {net for instance in gone for net in instance.nets.values()}
    kept = Design(design.module, [port for port in design.inputs if port not in ports],
                  [port for port in design.outputs if port not in ports],
                  [instance for instance in design.instances if instance not in gone])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / Path(netlist_path).name
    names = kept.inputs + kept.outputs
    lines = [f"// {Path(netlist_path).name} without {', '.join(sorted(cells))}, made by "
             "the proof", f"module {kept.module} ("]
    lines += [f"  {name}{',' if number < len(names) else ''}"
              for number, name in enumerate(names, 1)]
    lines += [");"] + [f"  input {name};" for name in kept.inputs]
    lines += [f"  output {name};" for name in kept.outputs]
    for instance in kept.instances:
        pins = ",\n".join(f"    .{pin}({net})" for pin, net in instance.nets.items())
        lines += ["", f"  {instance.cell} {instance.name} (", pins, "  );"]
    netlist.write_text("\n".join(lines + ["endmodule", ""]))
    with open(vectors_path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise DesignError(f"{vectors_path}: no header")
    keep = [index for index, name in enumerate(rows[0]) if name not in ports]
    vectors = folder / Path(vectors_path).name
    with open(vectors, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows([[row[index] for index in keep]
                                                           for row in rows])
    return netlist, vectors


# VECTORS
def vector_ports(design, config):
    """Every input, and every output that holds a stored level, which a vector sets too."""
    stored = [instance.nets[pin] for instance in design.instances
              for pin in config.cell(instance.cell).stored()]
    return design.inputs + stored


def read_vectors(design, config, path=VECTORS):
    """{vector: {port: 0 or 1}} in file order."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:1] != ["vector"]:
        raise DesignError(f"{path}: the first column must be 'vector'")
    ports = rows[0][1:]
    wanted = vector_ports(design, config)
    if sorted(ports) != sorted(wanted):
        raise DesignError(f"{path}: columns {ports} are not the inputs and stored outputs {wanted}")
    vectors = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(ports) + 1 or row[0] in vectors or not row[0]:
            raise DesignError(f"{path}:{number}: not a vector with one value per input")
        if any(value not in ("0", "1") for value in row[1:]):
            raise DesignError(f"{path}:{number}: values must be 0 or 1")
        vectors[row[0]] = {port: int(value) for port, value in zip(ports, row[1:])}
    if not vectors:
        raise DesignError(f"{path}: no vector")
    return vectors


def cases(design, vectors, config):
    """Every instance in every vector, with the state it is in."""
    found = []
    for vector, levels in vectors.items():
        for instance in design.instances:
            cell = config.cell(instance.cell)
            pins = [pin for pin in instance.nets
                    if pin not in cell.functions or pin in cell.stored()]
            found.append(Case(vector, instance, {pin: levels[instance.nets[pin]] for pin in pins}))
    return found


def check_coverage(found, legal):
    """legal: {cell: [{input pin: 0 or 1}]}; every legal state must be walked at least once."""
    missing = []
    for cell, states in legal.items():
        walked = {key(case.values) for case in found if case.instance.cell == cell}
        wanted = {key(values) for values in states}
        stray = sorted(walked - wanted)
        if stray:
            raise DesignError(f"{cell}: vectors walk states that are not legal: {stray}")
        missing += [f"{cell} {' '.join(f'{pin}={bit}' for pin, bit in state)}"
                    for state in sorted(wanted - walked)]
    if missing:
        raise DesignError(f"states no vector walks: {', '.join(missing)}")
