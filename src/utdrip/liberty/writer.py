import argparse
import math
import re
import sys
from decimal import Decimal
from pathlib import Path

import jinja2

from .. import config as configuration
from .. import netlist
from ..config import GROUND_PINS, PG_PINS, SUPPLY_PINS, TRUSTED_MAX_C, WELL_PINS
from .when import TRUE
from ..lef import LefError, cell_area, pin_directions, pin_uses
from ..capacitance import read_table as read_capacitance
from ..records import BUILD, read_states

LEAKAGE_UNIT_W = 1e-9
DIGITS = 7
NOM_PROCESS = 1.0
USER_ATTRIBUTES = ("leakage_state_least", "leakage_state_greatest")
# OpenSTA 3.1.0 counts only the leakage groups of primary_power pins
WRITTEN_PG_TYPES = {"backup_power": "primary_power"}
SIGNAL_USES = ("signal", "clock", "analog")

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("utdrip", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


class WriterError(Exception):
    pass


class FailedCell(WriterError):
    def __init__(self, cell, corner, failed):
        self.cell = cell
        self.corner = corner
        self.failed = failed
        super().__init__(
            f"{cell} at {corner} has failed states ({'; '.join(failed)}); "
            f"a missing state would be read as the cell mean, so the cell is not written")


def liberty_number(value, digits=DIGITS):
    value = float(value)
    if not math.isfinite(value):
        raise WriterError(f"{value} cannot be written as a Liberty number")
    text = format(Decimal(f"{value:.{digits}g}"), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def power_column(pin):
    return f"power_{pin}_W"


# NETLIST WELLS
def bias_pins(netlist_path, cell):
    path = Path(netlist_path)
    if not path.is_file():
        raise WriterError(f"{path} is missing; run 'make netlists' first")
    try:
        subckt = netlist.parse(path, cell)
    except netlist.NetlistError as error:
        raise WriterError(str(error))

    # a supply's bias is the n-well of its p-channel devices, a ground's the p-well of its
    # n-channel ones; the bleeder's n-channel chain ends on VPWR and biases nothing there
    bias = {}
    for device in subckt.devices:
        if device.bulk not in WELL_PINS:
            continue
        rails = SUPPLY_PINS if device.polarity == "p" else GROUND_PINS
        for terminal in (device.drain, device.source):
            if terminal in rails:
                bias.setdefault(terminal, set()).add(device.bulk)
    return {pin: " ".join(sorted(wells)) for pin, wells in bias.items()}


def default_bias(cell):
    bias = {}
    for pin in cell.pg_types:
        if pin in SUPPLY_PINS and "VPB" in cell.pg_types:
            bias[pin] = "VPB"
        elif pin in GROUND_PINS and "VNB" in cell.pg_types:
            bias[pin] = "VNB"
    return bias


# STATES
def check_states(corner, cell, states):
    if len(states) == 0:
        raise WriterError(f"{cell.name} has no states at {corner.name}")

    foreign = states[(states["cell"] != cell.name) | (states["corner"] != corner.name)]
    if len(foreign):
        raise WriterError(
            f"states given for {cell.name} at {corner.name} include other cells or corners")

    failed = states[states["status"] != "pass"]
    if len(failed):
        raise FailedCell(cell.name, corner.name,
                         [f"{row.state}: {row.status} {row.reason}".strip()
                          for row in failed.itertuples()])

    whens = list(states["when"])
    if any(not isinstance(when, str) or not when for when in whens):
        raise WriterError(f"{cell.name} at {corner.name} has a state without a when")
    if len(set(whens)) != len(whens):
        raise WriterError(f"{cell.name} at {corner.name} repeats a when")

    if (states["vdd"] - corner.vdd).abs().max() > 1e-9:
        raise WriterError(
            f"{cell.name} states at {corner.name} were measured at a VDD other than {corner.vdd} V")


def shared_pins(corner, cell, states):
    pins = []
    for pin in SUPPLY_PINS:
        values = states[power_column(pin)]
        empty = values.isna()
        if empty.all():
            if pin in cell.pg_types:
                raise WriterError(
                    f"{cell.name} has pg_pin {pin} but no {pin} power at {corner.name}")
            continue
        if empty.any():
            raise WriterError(f"{cell.name} at {corner.name} books {pin} in some states only")
        if pin not in cell.pg_types:
            raise WriterError(f"{cell.name} books power to {pin}, which is not one of its pg pins")
        if (values != 0).any():
            pins.append(pin)
    return pins


def state_totals(leakage):
    """{when: sum of its written groups} in state order, so that cell_leakage_power and the
    least and greatest states agree with the groups as OpenSTA adds them."""
    totals = {}
    for group in leakage:
        totals[group["when"]] = totals.get(group["when"], 0.0) + float(group["value"])
    return totals


def extremes(totals):
    whens, values = list(totals), list(totals.values())
    least = min(range(len(values)), key=lambda index: (values[index], index))
    greatest = max(range(len(values)), key=lambda index: (values[index], -index))
    return whens[least], whens[greatest]


# CELL GROUP
def pg_order(pin):
    return PG_PINS.index(pin) if pin in PG_PINS else len(PG_PINS)


def write_cell(config, corner, cell, states, capacitance=None, bias=None):
    if isinstance(corner, str):
        corner = config.corner(corner)
    if isinstance(cell, str):
        cell = config.cell(cell)
    capacitance = capacitance or {}
    bias = default_bias(cell) if bias is None else bias

    states = states.reset_index(drop=True)
    check_states(corner, cell, states)

    directions = pin_directions(config.lef, cell.name)
    uses = pin_uses(config.lef, cell.name)
    lef_pg = {pin for pin, use in uses.items() if use not in SIGNAL_USES}
    if lef_pg != set(cell.pg_types):
        raise WriterError(
            f"{cell.name}: pg_types name {sorted(cell.pg_types)} but the LEF has {sorted(lef_pg)}")

    ground = GROUND_PINS[0]
    if ground not in cell.pg_types or cell.signal_power not in cell.pg_types:
        raise WriterError(f"{cell.name}: signal pins need {cell.signal_power} and {ground}")

    pg_pins = []
    for pin in sorted(cell.pg_types, key=pg_order):
        wells = bias.get(pin, "") if pin not in WELL_PINS else ""
        kind = WRITTEN_PG_TYPES.get(cell.pg_types[pin], cell.pg_types[pin])
        pg_pins.append({"name": pin, "type": kind, "bias": wells})

    shares = shared_pins(corner, cell, states)
    # a cell with no input has one state, written on every supply pin even where it is 0
    alone = list(states["when"]) == [TRUE]
    if alone:
        shares = [pin for pin in SUPPLY_PINS if pin in cell.pg_types]
    leakage = []
    for row in states.itertuples(index=False):
        for pin in shares:
            value = getattr(row, power_column(pin)) / LEAKAGE_UNIT_W
            leakage.append({"when": row.when, "pin": pin, "value": liberty_number(value)})

    signals = [pin for pin in directions if pin not in cell.pg_types]
    outputs = [pin for pin in signals if directions[pin] == "output"]
    for pin in cell.functions:
        if pin not in outputs:
            raise WriterError(f"{cell.name}: function given for {pin}, which is not an output")
    for pin in outputs:
        if pin not in cell.functions:
            raise WriterError(f"{cell.name}: output {pin} has no function")
    for pin in (list(capacitance) + cell.isolation_enable + cell.isolation_data
                + cell.level_shifter.get("data", [])):
        if directions.get(pin) != "input" or pin not in signals:
            raise WriterError(f"{cell.name}: {pin} is not an input")
    for pin in list(cell.pin_power) + cell.always_on_pins:
        if pin not in signals:
            raise WriterError(f"{cell.name}: {pin} is not a signal pin")
    for pin in [cell.latch[key] for key in ("enable", "data_in") if key in cell.latch]:
        if directions.get(pin) != "input":
            raise WriterError(f"{cell.name}: latch pin {pin} is not an input")

    pins = []
    for pin in signals:
        load = capacitance.get(pin)
        pins.append({
            "name": pin,
            "direction": directions[pin],
            "power": cell.power_of(pin),
            "always_on": pin in cell.always_on_pins,
            "ground": ground,
            "capacitance": None if load is None else {
                "mean": liberty_number((load["rise"] + load["fall"]) / 2),
                "rise": liberty_number(load["rise"]), "fall": liberty_number(load["fall"])},
            "isolation_enable": pin in cell.isolation_enable,
            "isolation_data": pin in cell.isolation_data,
            "level_shifter_data": pin in cell.level_shifter.get("data", []),
            "function": cell.functions.get(pin, ""),
            "power_down": cell.power_down.get(pin, ""),
        })

    totals = state_totals(leakage)
    if sorted(totals) != sorted(states["when"]):
        raise WriterError(f"{cell.name} at {corner.name} has a state with no share on any pin")
    least, greatest = ("", "") if alone else extremes(totals)
    return TEMPLATES.get_template("cell.lib.j2").render(
        name=cell.name,
        area=liberty_number(cell_area(config.lef, cell.name)),
        always_on=cell.always_on,
        latch=cell.latch,
        level_shifter=cell.level_shifter,
        is_isolation_cell=cell.is_isolation_cell,
        mean=liberty_number(sum(totals.values()) / len(totals)),
        least=least,
        greatest=greatest,
        pg_pins=pg_pins,
        leakage=leakage,
        pins=pins,
    )


# LIBRARY HEADER
def write_header(config, corner, library_name):
    if isinstance(corner, str):
        corner = config.corner(corner)
    voltages = [(pin, liberty_number(corner.vdd)) for pin in SUPPLY_PINS + ("VPB",)]
    voltages += [(pin, "0") for pin in GROUND_PINS + ("VNB",)]
    return TEMPLATES.get_template("header.lib.j2").render(
        library_name=library_name,
        corner=corner.name,
        process=liberty_number(NOM_PROCESS),
        vdd=liberty_number(corner.vdd),
        temp=liberty_number(corner.temp),
        voltages=voltages,
        user_attributes=USER_ATTRIBUTES,
        extrapolation=(f"Model extrapolation: {corner.models} models at {corner.temp:g} C, past "
                       f"the {TRUSTED_MAX_C:g} C they are trusted at. Every figure of this "
                       f"library is extrapolated.") if corner.extrapolated else "",
    )


def library(header, cells):
    return header + "".join("\n" + cell for cell in cells) + "}\n"


# CHARACTERISATION LIBRARIES
def write_char(config, corner_name, out_dir, root=BUILD, netlist_dir=None, capacitance=None):
    corner = config.corner(corner_name)
    table = read_states(corner.name, root)
    netlist_dir = Path(netlist_dir) if netlist_dir else Path(root) / "netlists"
    if capacitance is None:
        capacitance = read_capacitance(corner.name, root)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    # Old files go first, so a cell that fails now cannot be merged from an earlier run.
    for old in out_dir.glob("*.lib"):
        old.unlink()

    unknown = sorted(set(table["cell"]) - {cell.name for cell in config.cells})
    if unknown:
        raise WriterError(f"{corner.name} states name cells that are not configured: "
                          f"{', '.join(unknown)}")

    written = []
    for cell in config.cells_at(corner):
        states = table[table["cell"] == cell.name]
        if len(states) == 0:
            print(f"{cell.name} at {corner.name}: skipped, no states")
            continue
        loads = capacitance.get(cell.name, {})
        inputs = [pin for pin, direction in pin_directions(config.lef, cell.name).items()
                  if direction == "input"]
        unmeasured = [pin for pin in inputs if pin not in loads]
        if unmeasured:
            print(f"{cell.name} at {corner.name}: skipped, no pin capacitance for "
                  f"{', '.join(unmeasured)}")
            continue
        bias = bias_pins(netlist_dir / f"{cell.name}.spice", cell.name)
        try:
            text = write_cell(config, corner, cell, states, loads, bias)
        except FailedCell as refusal:
            print(f"{cell.name} at {corner.name}: skipped, failed states:")
            for state in refusal.failed:
                print(f"  {state}")
            continue
        header = write_header(config, corner, f"utdrip_{cell.short}_{corner.name}")
        path = out_dir / f"{cell.name}.lib"
        path.write_text(library(header, [text]))
        written.append(path)
    return written


# RELEASED LIBRARY
def cell_group(text, cell):
    match = re.search(r'^[ \t]*cell \("' + re.escape(cell) + r'"\) \{', text, re.MULTILINE)
    if not match:
        raise WriterError(f"no cell group {cell}")
    start = text.rfind("\n", 0, match.start()) + 1
    depth = 0
    quoted = False
    for index in range(match.end() - 1, len(text)):
        character = text[index]
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1] + "\n"
    raise WriterError(f"cell group {cell} is not closed")


def written_path(config, library, corner, root=BUILD):
    name = corner if isinstance(corner, str) else corner.name
    return Path(root) / "lib" / name / f"{config.written_name(library, name)}.lib"


def merge(config, corner_name, library, char_dir, out_path):
    """The released cells of one library under its own header."""
    corner = config.corner(corner_name)
    if library not in corner.release:
        raise WriterError(f"library {library} is not characterised at {corner.name}")
    if not corner.released(library):
        raise WriterError(f"library {library} is not released at {corner.name} "
                          f"({corner.release[library].reason}); it is not written")

    cells = [cell.name for cell in config.built(library) if not corner.leaves_out(cell)]
    if not cells:
        raise WriterError(f"library {library} at {corner.name} holds no cell")
    return combine(config, corner, char_dir, out_path, cells,
                   config.written_name(library, corner.name))


def combine(config, corner, char_dir, out_path, cells, library_name):
    """The cell groups of the characterisation files under one library header."""
    char_dir = Path(char_dir)
    operating = f'default_operating_conditions : "{corner.name}" ;'
    groups = []
    for name in cells:
        path = char_dir / f"{name}.lib"
        if not path.is_file():
            raise WriterError(
                f"{path} is missing; {name} must be characterised at {corner.name} "
                f"or named in the corner's left_out")
        text = path.read_text()
        if operating not in text:
            raise WriterError(f"{path} was not written for {corner.name}")
        groups.append(cell_group(text, name))

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    header = write_header(config, corner, library_name)
    out_path.write_text(library(header, groups))
    return out_path


def char_name(config, corner):
    first = next(iter(config.libraries.values()))
    return f"{first.written}_char_{corner.name}"


def combine_char(config, corner, out_path, char_dir=None, library_name=None):
    """The combined characterisation library: every cell characterised at the corner,
    released or not, less the ones the corner leaves out."""
    char_dir = Path(char_dir) if char_dir else BUILD / "char" / corner.name
    return combine(config, corner, char_dir, out_path,
                   [cell.name for cell in config.proved_at(corner)],
                   library_name or char_name(config, corner))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utdrip.liberty.writer")
    parser.add_argument("action", choices=("char", "merge"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--library", help="with merge: the library to write")
    parser.add_argument("--config", default=None)
    arguments = parser.parse_args(argv)
    if arguments.action == "merge" and not arguments.library:
        parser.error("merge needs --library")

    try:
        config = configuration.load(arguments.config)
        corner = config.corner(arguments.corner).name
        char_dir = BUILD / "char" / corner
        if arguments.action == "char":
            for path in write_char(config, corner, char_dir):
                print(f"wrote {path}")
        else:
            path = written_path(config, arguments.library, corner)
            print(f"wrote {merge(config, corner, arguments.library, char_dir, path)}")
    except (configuration.ConfigError, WriterError, LefError, FileNotFoundError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
