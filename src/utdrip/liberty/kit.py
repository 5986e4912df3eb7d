import functools
import gzip
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from .when import TRUE

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)W\s*")


class KitError(Exception):
    pass


@dataclass
class LeakageGroup:
    when: str
    power_W: float
    related_pg_pin: str | None = None


@dataclass
class KitCell:
    name: str
    groups: list            # empty where the kit ships no state of the cell
    cell_leakage_W: float


@dataclass
class Kit:
    path: Path
    unit: str
    unit_W: float
    cells: dict

    def __getitem__(self, name):
        return self.cells[name]


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def unit_watts(unit):
    match = UNIT.fullmatch(unit)
    if not match or float(match.group(1)) <= 0:
        raise KitError(f"leakage_power_unit '{unit}' is not a power such as 1nW")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where} is '{text(value)}', not a number")
    return float(value)


# CELL GROUPS
CELL_GROUP = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{')


GROUP_TOKEN = re.compile(r'[{}"]|/\*')


def group_end(source, start):
    """Index just past the brace that closes the group opened at source[start]; quoted
    strings and comments are skipped."""
    depth, index = 0, start
    while True:
        token = GROUP_TOKEN.search(source, index)
        if token is None:
            break
        found = token.group()
        if found == '"':
            close = source.find('"', token.end())
            while close != -1 and source[close - 1] == "\\":
                close = source.find('"', close + 1)
            if close == -1:
                break
            index = close + 1
        elif found == "/*":
            close = source.find("*/", token.end())
            if close == -1:
                break
            index = close + 2
        elif found == "{":
            depth += 1
            index = token.end()
        else:
            depth -= 1
            index = token.end()
            if depth == 0:
                return index
    raise KitError("a cell group is not closed")


def cut_to(source, wanted):
    """The library header and the groups of the wanted cells alone, so that the parser reads a
    few cells of the several hundred a kit file holds."""
    first = CELL_GROUP.search(source)
    if first is None:
        return source
    kept, index = [source[:first.start()]], first.start()
    while True:
        match = CELL_GROUP.search(source, index)
        if match is None:
            break
        end = group_end(source, match.end() - 1)
        if match.group(1) in wanted:
            kept.append(source[match.start():end] + "\n")
        index = end
    kept.append("}\n")
    return "".join(kept)


# PARSE ONCE PER PROCESS
@functools.cache
def library(path, wanted=None):
    """(leakage_power_unit, {cell: (leakage_power groups, cell_leakage_power)}) of a kit file;
    wanted, a frozenset of cell names, keeps only those cells."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty {path} not found")
    try:
        with gzip.open(path, "rt") if path.suffix == ".gz" else open(path) as handle:
            source = handle.read()
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise KitError(f"{path} can't be read: {error}") from None
    if wanted is not None:
        source = cut_to(source, wanted)
    top = parse_liberty(source)

    units = top.get_attributes("leakage_power_unit")
    if len(units) != 1:
        raise KitError(f"{path}: library header has {len(units)} leakage_power_unit attributes, needs one")
    unit = text(units[0])

    # Keep only the leakage entries so the parsed tree can be freed.
    cells = {}
    for cell in top.get_groups("cell"):
        cells[text(cell.args[0])] = (
            cell.get_groups("leakage_power"), cell.get_attributes("cell_leakage_power"))
    return unit, cells


def read_kit(path, wanted):
    path = Path(path).resolve()
    try:
        unit, cells = library(path, frozenset(wanted))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: {error}") from error
    scale = unit_watts(unit)

    result = {}
    for name in wanted:
        if name not in cells:
            raise KitError(f"{path}: cell {name} not found")
        groups, totals = cells[name]
        if len(totals) != 1:
            raise KitError(f"{path}: cell {name} has {len(totals)} cell_leakage_power attributes, needs one")

        read = []
        for index, group in enumerate(groups):
            where = f"{path}: {name} leakage_power #{index + 1}"
            whens, values = group.get_attributes("when"), group.get_attributes("value")
            # a group with no when holds in every state
            whens = whens or [TRUE]
            if len(whens) != 1 or len(values) != 1:
                raise KitError(f"{where} needs at most one when and one value")
            pins = group.get_attributes("related_pg_pin")
            read.append(LeakageGroup(
                when=text(whens[0]), power_W=number(values[0], f"{where} value") * scale,
                related_pg_pin=text(pins[0]) if pins else None))

        result[name] = KitCell(
            name=name, groups=read,
            cell_leakage_W=number(totals[0], f"{path}: {name} cell_leakage_power") * scale)
    return Kit(path=path, unit=unit, unit_W=scale, cells=result)
