from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "signal"


@dataclass
class Macro:
    name: str
    width: float | None = None
    height: float | None = None
    pins: dict = field(default_factory=dict)


def statements(lines):
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if words:
            yield number, words


@lru_cache(maxsize=64)
def read_macro(lef_path, cell):
    path = Path(lef_path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LefError(f"LEF {path} not found")

    macro = None
    pin = None
    for number, words in statements(lines):
        keyword = words[0]
        if macro is None:
            if keyword == "MACRO" and len(words) > 1 and words[1] == cell:
                macro = Macro(cell)
            continue

        if keyword == "END" and len(words) > 1:
            if words[1] == cell:
                return macro
            if pin is not None and words[1] == pin.name:
                pin = None
            continue
        if keyword == "PIN" and len(words) > 1:
            pin = Pin(words[1])
            macro.pins[pin.name] = pin
        elif keyword == "SIZE" and pin is None:
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                macro.width, macro.height = float(words[1]), float(words[3])
            except ValueError:
                raise LefError(f"{path}:{number}: SIZE of {cell} is not 'SIZE W BY H'")
        elif keyword == "DIRECTION" and pin is not None:
            pin.direction = words[1].lower()
        elif keyword == "USE" and pin is not None:
            pin.use = words[1].lower()

    if macro is None:
        raise LefError(f"{path}: no MACRO {cell}")
    raise LefError(f"{path}: MACRO {cell} has no END")


def cell_area(lef_path, cell):
    macro = read_macro(str(lef_path), cell)
    if macro.width is None:
        raise LefError(f"{lef_path}: MACRO {cell} has no SIZE")
    return macro.width * macro.height


def pin_directions(lef_path, cell):
    macro = read_macro(str(lef_path), cell)
    return {name: pin.direction for name, pin in macro.pins.items()}


def pin_uses(lef_path, cell):
    macro = read_macro(str(lef_path), cell)
    return {name: pin.use for name, pin in macro.pins.items()}
