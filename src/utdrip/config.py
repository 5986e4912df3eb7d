import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# A second library (sky130_fd_sc_hdll) runs the same flow with a configuration, build folder and
# report folder of its own, named by these.
CONFIG = ROOT / os.environ.get("UTDRIP_CONFIG", "utdrip.toml")
REPORTS = ROOT / os.environ.get("UTDRIP_REPORTS", "reports")
SUPPLY_PINS = ("VPWR", "KAPWR", "LOWLVPWR", "VPWRIN")
WELL_PINS = ("VPB", "VNB")
GROUND_PINS = ("VGND",)
PG_PINS = SUPPLY_PINS + WELL_PINS + GROUND_PINS
TRUSTED_MAX_C = 125.0          # the models are extrapolated above this temperature

# AGREEMENT BOUNDS
# (table, bound in %, table of the solver settings of the runs it judges). A bound on two
# readings of one solution must stand at least ten times above the runs' reltol, or it judges
# the solver's own tolerance.
AGREEMENT_BOUNDS = (
    ("screen", "split_pct", "solver"),
    ("screen", "range_pct", "solver"),
    ("reference", "kcl_pct", "reference"),
)
AGREEMENT_MARGIN = 10.0


class ConfigError(Exception):
    pass


# CORNER NAMES
CORNER_NAME = re.compile(r"(?P<process>tt|ss|ff|sf|fs)_(?P<sign>n?)(?P<temp>\d{2,3})C_"
                         r"(?P<volts>\d)v(?P<hundredths>\d{2})")


def parse_corner(name):
    """(process, temperature in C, VDD in V) of a kit corner name: ss_n40C_1v28 gives
    ('ss', -40.0, 1.28)."""
    match = CORNER_NAME.fullmatch(name)
    if match is None:
        raise ConfigError(f"{name!r} is no corner name of the form PROCESS_TEMPC_VvHH "
                          f"(tt_025C_1v80, ss_n40C_1v28)")
    temp = float(match["temp"]) * (-1 if match["sign"] else 1)
    vdd = int(match["volts"]) + int(match["hundredths"]) / 100.0
    return match["process"], temp, round(vdd, 2)


def shipped_corners(liberty, kit, library):
    """{corner: Liberty file} of every corner the kit ships for a library; the ccsnoise
    files repeat two corners with the same leakage groups and are left out."""
    pattern = Path(expand(liberty, kit, library))
    if not pattern.parent.is_dir():
        raise ConfigError(f"kit {kit} ships no Liberty folder {pattern.parent}")
    head, tail = pattern.name.split("{corner}")
    found = {}
    for path in sorted(pattern.parent.iterdir()):
        if not (path.name.startswith(head) and path.name.endswith(tail)):
            continue
        name = path.name[len(head):len(path.name) - len(tail)]
        if name.endswith("_ccsnoise"):
            continue
        parse_corner(name)
        found[name] = path
    if not found:
        raise ConfigError(f"kit {kit} ships no Liberty of {library} in {pattern.parent}")
    return found


@dataclass
class Library:
    name: str
    written: str       # library name of the written file, before the corner
    cells: list        # every member by full name, built or not
    signoff: str = ""  # the signoff configuration judging it


@dataclass
class Release:
    released: bool
    reason: str = ""
    median_pct: float | None = None
    run: str = ""


@dataclass
class Corner:
    name: str
    models: str
    vdd: float
    temp: float
    gmin: float
    release: dict = field(default_factory=dict)   # {library: Release} of the libraries
                                                  # characterised here
    left_out: dict = field(default_factory=dict)
    shipped: bool = True       # the kit ships a Liberty at this corner
    signoff: str = ""          # the signoff configuration judging it, when not the library's
    design: dict = field(default_factory=dict)    # proof netlist and vectors of its own

    @property
    def extrapolated(self):
        return self.temp > TRUSTED_MAX_C

    def leaves_out(self, cell):
        """Whether left_out names the cell, by full or short name."""
        name = cell if isinstance(cell, str) else cell.name
        return name in self.left_out or name.split("__", 1)[-1] in self.left_out

    def released(self, library):
        entry = self.release.get(library)
        return bool(entry and entry.released)

    @property
    def released_libraries(self):
        return [name for name, entry in self.release.items() if entry.released]


@dataclass
class Cell:
    name: str
    functions: dict
    pg_types: dict
    signal_power: str
    always_on: bool = False
    is_isolation_cell: bool = False
    isolation_enable: list = field(default_factory=list)
    isolation_data: list = field(default_factory=list)
    power_down: dict = field(default_factory=dict)
    pin_power: dict = field(default_factory=dict)       # signal pins off signal_power
    always_on_pins: list = field(default_factory=list)
    latch: dict = field(default_factory=dict)           # enable, data_in, state
    level_shifter: dict = field(default_factory=dict)   # type, data
    twin: str = ""                                      # the same cell of another library

    def stored(self):
        """{output: state variable} of the outputs that hold a stored level."""
        if not self.latch:
            return {}
        return {pin: function for pin, function in self.functions.items()
                if function == self.latch["state"]}

    def power_of(self, pin):
        return self.pin_power.get(pin, self.signal_power)

    @property
    def short(self):
        return self.name.split("__", 1)[-1]


@dataclass
class Config:
    path: Path
    kit: str
    library: str
    models: str
    liberty: str
    lef: str
    spice: str
    solver: dict
    screen: dict
    grade: dict
    corners: list
    cells: list
    proof: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    signoff: str = "signoff/lpflow.toml"     # the signoff configuration of this library
    design: dict = field(default_factory=dict)   # proof netlist, vectors, Yosys wrapper
    temperature: dict = field(default_factory=dict)   # swept processes, kit tables at 100 C
    twin_config: str = ""        # the configuration and build folder of the library whose
    twin_build: str = ""         # cells the twins of this one are
    generated: str = ""
    lowsupply: dict = field(default_factory=dict)
    plain: dict = field(default_factory=dict)        # corners of the plain netlist study
    libraries: dict = field(default_factory=dict)    # {name: Library}, in file order
    sample: list = field(default_factory=list)       # cells the studies run on in CI

    def studied(self, every=False):
        """The configured cells that a study runs on: the sample, or every cell."""
        return list(self.cells) if every else [cell for cell in self.cells
                                               if cell.name in self.sample]

    def in_sample(self, cell):
        return (cell if isinstance(cell, str) else cell.name) in self.sample

    def sample_sentence(self):
        """The sentence of a report that names the study sample."""
        names = ", ".join(cell.short for cell in self.studied())
        return (f"CI runs the studies on the sample of {self.path.name} ({len(self.sample)} of "
                f"{len(self.cells)} cells): {names}. `make all` runs them on every cell.")

    def scope_sentence(self, every):
        """The sentence of a study's report that says which cells the run took."""
        if every:
            return f"This run took every configured cell ({len(self.cells)}), as `make all` does."
        return "This run took the study sample alone. " + self.sample_sentence()

    def library_of(self, cell):
        name = cell if isinstance(cell, str) else cell.name
        for library in self.libraries.values():
            if name in library.cells:
                return library
        raise ConfigError(f"{name} belongs to no library of {self.path.name}")

    def built(self, library):
        """The configured cells of a library, in configuration order."""
        members = self.libraries[library].cells
        return [cell for cell in self.cells if cell.name in members]

    def cells_at(self, corner):
        """The configured cells of the libraries characterised at a corner."""
        corner = self.corner(corner) if isinstance(corner, str) else corner
        return [cell for cell in self.cells if self.library_of(cell).name in corner.release]

    def proved_at(self, corner):
        """The cells characterised at a corner, less the ones its left_out names."""
        corner = self.corner(corner) if isinstance(corner, str) else corner
        return [cell for cell in self.cells_at(corner) if not corner.leaves_out(cell)]

    def plain_corners(self):
        """The shipped corners of the plain netlist study; none for a library with no plain
        SPICE."""
        if not self.spice:
            return []
        names = self.plain.get("corners")
        if names is None:
            raise ConfigError(f"{self.path.name} names no [plain] corners")
        for name in names:
            if not self.corner(name).shipped:
                raise ConfigError(f"the plain netlist study is graded, so {name}, which has "
                                  f"no shipped table, can't be one of its corners")
        return list(names)

    def written_name(self, library, corner):
        name = corner if isinstance(corner, str) else corner.name
        return f"{self.libraries[library].written}_{name}"

    def design_of(self, corner):
        """The proof netlist and vectors of a corner's group."""
        return self.design | corner.design

    def model_file(self, corner):
        """The FET-only model file generated for a corner (utdrip models)."""
        name = corner if isinstance(corner, str) else corner.name
        if not self.generated:
            raise ConfigError(f"{self.path.name} names no generated model file")
        path = Path(self.generated.replace("{corner}", name))
        return path if path.is_absolute() else (self.path.parent / path).resolve()

    def deck_models(self, corner, whole=False):
        """The model file a deck loads: the kit's whole library, or the generated one."""
        if whole:
            return self.models
        path = self.model_file(corner)
        if not path.is_file():
            raise ConfigError(f"{path} is missing; run 'make models' first")
        return str(path)

    def signoff_of(self, corner, library=None):
        """The signoff configuration that judges a library at a corner: the corner's own,
        else the library's, else the configuration's."""
        if corner.signoff:
            return corner.signoff
        if library is not None and self.libraries[library].signoff:
            return self.libraries[library].signoff
        return self.signoff

    def signoff_configs(self, corner):
        """{library: signoff configuration} of the libraries characterised at a corner."""
        return {library: self.signoff_of(corner, library) for library in corner.release}

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"corner {name} is not in {self.path.name}")

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name or cell.short == name:
                return cell
        raise ConfigError(f"cell {name} is not in {self.path.name}")

    def kit_liberty(self, corner):
        return Path(self.liberty.replace("{corner}", corner))


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def expand(text, kit, library):
    text = text.replace("{kit}", kit).replace("{library}", library)
    text = text.replace("$PDK_ROOT", str(pdk_root()))
    return text


def rounded(value):
    """Compared in printed digits, so that 0.1% against reltol 1e-4 is exactly ten times."""
    return float(f"{value:.12g}")


def loosest_reltol(tables, solver):
    """The loosest reltol that the agreement bounds on runs of [solver] allow, or None."""
    bounds = [float(tables[table][key]) for table, key, judged in AGREEMENT_BOUNDS
              if judged == solver and key in tables.get(table, {})]
    return rounded(min(bounds) / 100.0 / AGREEMENT_MARGIN) if bounds else None


def agreement_faults(data):
    """A line for every agreement bound under AGREEMENT_MARGIN times the reltol it judges."""
    faults = []
    for table, key, solver in AGREEMENT_BOUNDS:
        if key not in data.get(table, {}):
            continue
        if "reltol" not in data.get(solver, {}):
            faults.append(f"[{table}] {key} judges runs of [{solver}], which gives no reltol")
            continue
        bound, reltol = float(data[table][key]), float(data[solver]["reltol"])
        if rounded(bound / 100.0) < rounded(AGREEMENT_MARGIN * reltol):
            faults.append(f"[{table}] {key} = {bound:g}% is under {AGREEMENT_MARGIN:g} times "
                          f"[{solver}] reltol = {reltol:g}, so it would judge the solver's "
                          f"tolerance; tighten reltol to {bound / 100.0 / AGREEMENT_MARGIN:g} "
                          f"or less")
    return faults


# LIBRARIES AND RELEASES
def read_libraries(data):
    """{name: Library}; every cell belongs to one library by name, before it is measured."""
    tables = data.get("libraries")
    if not tables:
        raise ConfigError("[libraries] names no written library")
    libraries, owner = {}, {}
    for name, table in tables.items():
        cells = list(table.get("cells", []))
        if not cells:
            raise ConfigError(f"library {name} lists no cell")
        if not table.get("written"):
            raise ConfigError(f"library {name} gives no written name")
        for cell in cells:
            if cell in owner:
                raise ConfigError(f"{cell} is listed in library {owner[cell]} and in {name}")
            owner[cell] = name
        libraries[name] = Library(name=name, written=table["written"], cells=cells,
                                  signoff=table.get("signoff", ""))
    written = [library.written for library in libraries.values()]
    if len(set(written)) != len(written):
        raise ConfigError(f"two libraries share a written name: {written}")
    return libraries


def read_corner(entry, libraries):
    name = entry["name"]
    process, temp, vdd = parse_corner(name)
    given = {"models": entry.get("models", process), "temp": float(entry.get("temp", temp)),
             "vdd": float(entry.get("vdd", vdd))}
    for key, value in (("models", process), ("temp", temp), ("vdd", vdd)):
        if given[key] != value:
            raise ConfigError(f"corner {name} sets {key} = {given[key]}, but its name gives "
                              f"{value}")
    if "released" in entry:
        raise ConfigError(f"corner {name}: a release is decided per library, in release.LIBRARY")
    release = {}
    for library, table in entry.get("release", {}).items():
        if library not in libraries:
            raise ConfigError(f"corner {name} releases {library}, which is no library")
        release[library] = Release(released=bool(table["released"]),
                                   reason=table.get("reason", ""),
                                   median_pct=table.get("median_pct"), run=table.get("run", ""))
        if not release[library].released and not release[library].reason:
            raise ConfigError(f"library {library} left out at {name} needs a reason")
    if not release:
        raise ConfigError(f"corner {name} characterises no library")
    design = dict(entry.get("design", {}))
    if sorted(design) not in ([], ["netlist", "vectors"]):
        raise ConfigError(f"corner {name}: a design of its own names netlist and vectors")
    return Corner(name=name, models=process, vdd=vdd, temp=temp,
                  gmin=float(entry["gmin"]), release=release,
                  left_out=dict(entry.get("left_out", {})),
                  shipped=bool(entry.get("shipped", True)), signoff=entry.get("signoff", ""),
                  design=design)


def owner_of(libraries, name):
    return next(library.name for library in libraries.values() if name in library.cells)


def check_membership(libraries, corners, cells):
    owner = {cell: library.name for library in libraries.values() for cell in library.cells}
    for cell in cells:
        if cell.name not in owner:
            raise ConfigError(f"{cell.name} is listed in no library")
    built = {name: [cell for cell in cells if owner[cell.name] == name] for name in libraries}
    for corner in corners:
        for library, entry in corner.release.items():
            if entry.released and not built[library]:
                raise ConfigError(f"library {library} is released at {corner.name}, but none of "
                                  f"its cells is built")
            if not corner.shipped and built[library] and not entry.released:
                raise ConfigError(f"corner {corner.name} has no shipped table to be graded "
                                  f"against, so library {library} can't be left out on a kit "
                                  f"median")
        for name in corner.left_out:
            match = [cell for cell in cells if name in (cell.name, cell.short)]
            if not match or owner[match[0].name] not in corner.release:
                raise ConfigError(f"corner {corner.name} leaves out {name}, which is not "
                                  f"characterised there")


def load(path=None, kit=None):
    path = Path(path) if path else CONFIG
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"configuration {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")

    faults = agreement_faults(data)
    if faults:
        raise ConfigError(f"{path}: " + "; ".join(faults))

    kit_table = data["kit"]
    kit = kit or kit_table["name"]
    library = kit_table["library"]
    shipped = Path(expand(kit_table["liberty"], kit, library)).parent
    if not (pdk_root() / kit).is_dir() or not shipped.is_dir():
        raise ConfigError(
            f"kit {kit} with library {library} is not installed under {pdk_root()}; "
            f"utdrip characterises only kits present on this machine")

    libraries = read_libraries(data)
    corners = [read_corner(entry, libraries) for entry in data["corner"]]

    cells = []
    for entry in data["cell"]:
        cells.append(Cell(
            name=entry["name"], functions=dict(entry["functions"]),
            pg_types=dict(entry["pg_types"]), signal_power=entry["signal_power"],
            always_on=entry.get("always_on", False),
            is_isolation_cell=entry.get("is_isolation_cell", False),
            isolation_enable=list(entry.get("isolation_enable", [])),
            isolation_data=list(entry.get("isolation_data", [])),
            power_down=dict(entry.get("power_down", {})),
            pin_power=dict(entry.get("pin_power", {})),
            always_on_pins=list(entry.get("always_on_pins", [])),
            latch=dict(entry.get("latch", {})),
            level_shifter=dict(entry.get("level_shifter", {})),
            twin=entry.get("twin", "")))
        shifter = cells[-1].level_shifter
        if shifter and (sorted(shifter) != ["data", "type"]
                        or shifter["type"] not in ("LH", "HL", "HL_LH")):
            raise ConfigError(f"{entry['name']}: a level shifter names its type (LH, HL or "
                              f"HL_LH) and its data pins")
        latch = cells[-1].latch
        if latch and (sorted(latch) != ["data_in", "enable", "state"] or not cells[-1].stored()):
            raise ConfigError(f"{entry['name']}: a latch names enable, data_in and state, and an "
                              f"output whose function is the state")
        stray = [pin for pin in cells[-1].pin_power.values() if pin not in cells[-1].pg_types]
        if stray:
            raise ConfigError(f"{entry['name']}: pin_power names {stray}, which are not pg pins")
    check_membership(libraries, corners, cells)
    for corner in corners:
        shipped = Path(expand(kit_table["liberty"], kit, library).replace("{corner}",
                                                                          corner.name))
        if corner.shipped and not shipped.is_file():
            raise ConfigError(f"corner {corner.name} is set as shipped, but the kit has no "
                              f"{shipped}")
    sample = list(data.get("sample", {}).get("cells", []))
    if not sample:
        raise ConfigError("[sample] names no cell for the studies")
    stray = [name for name in sample if name not in {cell.name for cell in cells}]
    if stray:
        raise ConfigError(f"[sample] names cells that are not configured: {stray}")
    for corner in corners:
        if not any(cell.name in sample and owner_of(libraries, cell.name) in corner.release
                   for cell in cells):
            raise ConfigError(f"[sample] holds no cell of a library characterised at "
                              f"{corner.name}, so no study could run there")

    return Config(
        path=path, kit=kit, library=library,
        models=expand(kit_table["models"], kit, library),
        liberty=expand(kit_table["liberty"], kit, library),
        lef=expand(kit_table["lef"], kit, library),
        spice=expand(kit_table.get("spice", ""), kit, library),
        solver=dict(data["solver"]), screen=dict(data["screen"]),
        grade=dict(data["grade"]), corners=corners, cells=cells, proof=dict(data["proof"]),
        reference=dict(data.get("reference", {})),
        signoff=kit_table["signoff"], libraries=libraries, sample=sample,
        design=dict(data["design"]), temperature=dict(data.get("temperature", {})),
        twin_config=kit_table.get("twin_config", ""), twin_build=kit_table.get("twin_build", ""),
        generated=kit_table["generated_models"], lowsupply=dict(data.get("lowsupply", {})),
        plain=dict(data.get("plain", {})))
