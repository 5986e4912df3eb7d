from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from ..config import SUPPLY_PINS
from ..liberty.when import TRUE


class ViewError(Exception):
    pass


def text_of(value):
    return str(value.value if isinstance(value, EscapedString) else value).strip('"')


def when_of(group):
    """A group with no when holds in the one state of a cell with no input."""
    when = group.get_attribute("when")
    return TRUE if when is None else text_of(when)


def pin_of(group):
    pin = group.get_attribute("related_pg_pin")
    return None if pin is None else text_of(pin)


def zero_group(when, pin):
    condition = [] if when == TRUE else [Attribute("when", EscapedString(when))]
    return Group("leakage_power", [], condition + [Attribute("related_pg_pin", EscapedString(pin)),
                                                   Attribute("value", 0.0)])


def pg_pins(cell):
    return {text_of(group.args[0]): group for group in cell.get_groups("pg_pin")}


# RAIL VIEW
def build_view(text, pin, legal):
    """legal: {cell: [when]}, the states every cell must carry a group for.

    Only the groups of one supply pin are kept and the pin is made primary_power, because
    OpenSTA counts only groups on primary_power pins. cell_leakage_power and
    default_cell_leakage_power go and every state without a share gets a zero group, because
    OpenSTA reports a cell's mean where no group holds."""
    if pin not in SUPPLY_PINS:
        raise ViewError(f"{pin} is not a supply pin")
    library = parse_liberty(text)
    del library["default_cell_leakage_power"]
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        if name not in legal:
            raise ViewError(f"{name} has no legal states given")
        del cell["cell_leakage_power"]
        pins = pg_pins(cell)
        groups = cell.get_groups("leakage_power")
        stray = sorted({when_of(group) for group in groups} - set(legal[name]))
        if stray:
            raise ViewError(f"{name}: groups for states that are not legal: {', '.join(stray)}")
        kept = [group for group in groups if pin_of(group) == pin]
        if pin in pins:
            pins[pin]["pg_type"] = "primary_power"
            owner = pin
        else:
            primary = [name for name, group in pins.items()
                       if text_of(group["pg_type"]) == "primary_power"]
            if not primary:
                raise ViewError(f"{name} has no primary_power pin")
            owner = primary[0]
        held = {when_of(group) for group in kept}
        zeros = [zero_group(when, owner) for when in legal[name] if when not in held]
        cell.groups = [group for group in cell.groups if group.group_name != "leakage_power"]
        cell.groups += kept + zeros
    view = str(library) + "\n"
    check_view(view, pin, legal)
    return view


def check_view(text, pin, legal):
    """A view OpenSTA will read as booked: one counted group per state, nothing to fall back on."""
    library = parse_liberty(text)
    if "default_cell_leakage_power" in library:
        raise ViewError("the view keeps default_cell_leakage_power")
    cells = {text_of(cell.args[0]): cell for cell in library.get_groups("cell")}
    if sorted(cells) != sorted(legal):
        raise ViewError(f"the view holds cells {sorted(cells)}, not {sorted(legal)}")
    for name, cell in cells.items():
        if "cell_leakage_power" in cell:
            raise ViewError(f"{name} keeps cell_leakage_power")
        pins = pg_pins(cell)
        groups = cell.get_groups("leakage_power")
        whens = [when_of(group) for group in groups]
        if sorted(whens) != sorted(legal[name]):
            raise ViewError(f"{name}: groups for {sorted(whens)}, not one for each of "
                            f"{sorted(legal[name])}")
        for group in groups:
            related = pin_of(group)
            if related not in pins or text_of(pins[related]["pg_type"]) != "primary_power":
                raise ViewError(f"{name} {when_of(group)}: group on {related}, "
                                f"which is not a primary_power pin")
            if related != pin and float(group["value"]) != 0.0:
                raise ViewError(f"{name} {when_of(group)}: a group on {related} in the {pin} view")
