import time
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from .. import netlist, spice, states
from ..config import load
from ..records import BUILD

COLDEST_C, HOTTEST_C, STEP_C = -40.0, 175.0, 5.0
RELEASE_POINTS = round(1 / states.RELEASE_STEP) + 1
GRID_SLACK_C = 1e-6
SETTLES = ("settle_low", "settle_high")     # starts of a rejected step measured again


class TemperatureError(Exception):
    pass


# GRID AND PROCESSES
def grid():
    """Sweep order: hot to cold."""
    count = round((HOTTEST_C - COLDEST_C) / STEP_C) + 1
    return [HOTTEST_C - STEP_C * number for number in range(count)]


def on_grid(celsius):
    place = (celsius - COLDEST_C) / STEP_C
    return COLDEST_C <= celsius <= HOTTEST_C and abs(place - round(place)) < 1e-9


def processes(config):
    return [config.corner(name) for name in config.temperature["processes"]]


def process_label(corner):
    return f"{corner.models} {corner.vdd:.2f} V"


# DECK
def columns(names):
    return ["v(hold)", "v(temperature)"] + names


def sweep_name(temperatures, start=None):
    suffix = f"_{start}" if start else ""
    if len(temperatures) == 1:
        return f"t{temperatures[0]:g}{suffix}"
    return f"t{temperatures[0]:g}_{temperatures[-1]:g}{suffix}"


def data_name(state, temperatures, start=None):
    return f"{state.index}_{sweep_name(temperatures, start)}.txt"


def analysis(temperatures, named, start=None):
    """A latch is held and released at every step, so its sweep nests the release inside TEMP,
    and so does a step measured again from a settle start."""
    step = STEP_C if len(temperatures) == 1 or temperatures[-1] > temperatures[0] else -STEP_C
    span = f"temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}"
    if named or start:
        return f"dc Vhold 1 0 -{states.RELEASE_STEP:g} {span}"
    return f"dc {span}"


def start_alters(nodes, start, vdd):
    """The free nodes that hold no stored level start at a rail, as in the states stage's
    settles; the stored levels are held by the state's own holds."""
    if start is None:
        return []
    level = -vdd if start == "settle_low" else 0.0
    return [f"alter Vstart{number} dc={level:g}" for number, node in enumerate(nodes, 1)
            if not node.named]


def build_deck(config, process, cell, subckt, netlist_path, sweeps):
    """sweeps: [(state, temperatures)] or [(state, temperatures, settle start)], each a run of
    neighbouring grid steps."""
    placed = states.place_alone(config, cell, subckt, netlist_path, process.vdd)
    entries = []
    for state, temperatures, *rest in sweeps:
        start = rest[0] if rest else None
        entries.append({"index": state.index, "name": sweep_name(temperatures, start),
                        "alters": state.alters, "start": start,
                        "starts": start_alters(placed.nodes, start, process.vdd),
                        "holds": placed.holds(state, process.vdd),
                        "analysis": analysis(temperatures, placed.named, start),
                        "data": data_name(state, temperatures, start)})
    return spice.render(
        "temperature.sp.j2", title=cell.name, process=process_label(process), corner=process,
        gmin=f"{process.gmin:g}", models=config.deck_models(process),
        instances=[placed.instance], free_nodes=placed.nodes, named=placed.named,
        hold_ohms=f"{states.HOLD_OHMS:g}",
        probes=[name for name in placed.names if name.startswith("@")],
        columns=columns(placed.names), sweeps=entries,
        **states.iteration_limits(config.temperature, placed.named), **placed.tolerances)


# SWEEP DATA
def read_data(path, names, temperatures, named):
    """[(temperature, {column: value})] at the end of every step's release; a missing, short
    or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise TemperatureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise TemperatureError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    keys = [name.lower() for name in columns(names)]
    if [name.lower() for name in header[1:]] != keys:
        raise TemperatureError(f"{path}: {len(header) - 1} columns that are not the deck's "
                               f"{len(keys)}")
    inner = RELEASE_POINTS if named else 1
    if len(rows) != inner * len(temperatures):
        raise TemperatureError(f"{path}: {len(rows)} rows, {inner * len(temperatures)} expected")
    try:
        if any(len(row) != len(header) for row in rows):
            raise ValueError("a row of another length")
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise TemperatureError(f"{path}: unreadable row ({error})") from None
    if not np.all(np.isfinite(table)):
        raise TemperatureError(f"{path}: a value is not finite")

    steps = []
    for number, temperature in enumerate(temperatures):
        group = table[number * inner:(number + 1) * inner]
        hold, read = group[:, 1], group[:, 2]
        if np.any(np.abs(read - temperature) > GRID_SLACK_C):
            raise TemperatureError(f"{path}: rows of step {temperature:g} C were solved at "
                                   f"{read.min():g} to {read.max():g} C")
        if named and (hold[0] != 1.0 or hold[-1] != 0.0):
            raise TemperatureError(f"{path}: the release at {temperature:g} C runs from "
                                   f"{hold[0]:g} to {hold[-1]:g}, not from 1 to 0")
        if not named and np.any(hold != 0.0):
            raise TemperatureError(f"{path}: a hold is closed at {temperature:g} C")
        steps.append((temperature, dict(zip(keys, group[-1, 1:].tolist()))))
    return steps


# STEPS
@dataclass
class Step:
    temperature: float        # C
    accepted: bool
    reason: str
    reached: int              # steps in the analysis that gave this one
    total_W: float | None = None
    power: dict = field(default_factory=dict)
    start: str = "sweep"      # or the settle start of a step measured again


@dataclass
class StateRun:
    label: str
    when: str
    steps: list               # hot to cold
    splits: list = field(default_factory=list)   # (first C, last C, messages) of halved sweeps

    def at(self, celsius):
        for step in self.steps:
            if abs(step.temperature - celsius) < GRID_SLACK_C:
                return step
        raise TemperatureError(f"{self.label}: no step at {celsius:g} C")


@dataclass
class CellRun:
    process: str
    cell: str
    states: list
    seconds: float
    sessions: int


def judge(view, state, steps, reached, start="sweep"):
    """Every step checked and booked as an observation of the states stage is. A share under
    the resolve floor has no DC path and reads exactly 0, as in the states stage; a sweep
    has one gmin, so the floor alone decides here."""
    floor = view.settings["resolve_floor_W"]
    found = []
    for temperature, values in steps:
        booked, reason = view.judge(state, values)
        if booked is None:
            found.append(Step(temperature, False, reason, reached, start=start))
            continue
        power, total = dict(booked.power), booked.total
        closed = [pin for pin, value in power.items() if abs(value) < floor]
        for pin in closed:
            power[pin] = 0.0
        if closed and len(closed) == len(power):
            total = 0.0
        found.append(Step(temperature, True, "", reached, total, power, start))
    return found


# SESSIONS
def messages(block):
    found = list(dict.fromkeys(block.failures))
    more = f" and {len(found) - 2} more" if len(found) > 2 else ""
    return f"{'; '.join(found[:2])}{more}"


def halves(temperatures):
    middle = (len(temperatures) + 1) // 2
    return [temperatures[:middle], temperatures[middle:]]


def session(deck, folder, name):
    # Data files of an earlier run would pass for this one's.
    folder = Path(folder)
    if folder.is_dir():
        for stale in folder.glob("*.txt"):
            stale.unlink()
    return spice.index_blocks(spice.parse_blocks(spice.run(deck, folder, name,
                                                           exit_codes=(0, 1))))


def simulate_cell(config_path, process_name, cell_name, run_root, netlists=BUILD / "netlists"):
    """One session sweeps every state of a cell from hot to cold. A sweep whose log block
    reports any convergence message is split in halves, and the halves are run again in
    the next session, down to single steps, so that no step is taken from a block with a
    message and a message is tied to the step that gave it."""
    config = load(config_path)
    process, cell, subckt, netlist_path = netlist.prepare(config, process_name, cell_name,
                                                          netlists)
    view = states.Cellview(subckt, cell, process, states.settings_of(config))
    found = states.enumerate_states(subckt, cell, process.vdd)
    placed = states.place_alone(config, cell, subckt, netlist_path, process.vdd)
    deck = partial(build_deck, config, process, cell, subckt, netlist_path)
    where = Path(run_root) / f"{process.models}_{process.vdd:g}__{cell.short}"
    started = time.monotonic()

    measured = {state.label: [] for state in found}
    splits = {state.label: [] for state in found}
    pending = [(state, grid()) for state in found]
    rounds = 0
    while pending:
        folder = Path(f"{where}__{rounds}")
        blocks = session(deck(pending), folder, "temperature")
        halved = []
        for state, temperatures in pending:
            block = spice.expected_block(blocks, state.index, sweep_name(temperatures),
                                         f"{cell.name} {state.label}")
            if block.converged:
                steps = read_data(folder / data_name(state, temperatures), placed.names,
                                  temperatures, placed.named)
                measured[state.label] += judge(view, state, steps, len(temperatures))
            elif len(temperatures) == 1:
                measured[state.label].append(Step(temperatures[0], False,
                                                  f"not converged: {messages(block)}", 1))
            else:
                splits[state.label].append((temperatures[0], temperatures[-1], messages(block)))
                halved += [(state, half) for half in halves(temperatures)]
        pending = halved
        rounds += 1

    if any(not step.accepted for steps in measured.values() for step in steps):
        settle_again(deck, placed.names, view, found, measured, Path(f"{where}__settles"))
        rounds += 1

    order = {temperature: number for number, temperature in enumerate(grid())}
    runs = [StateRun(state.label, state.when,
                     sorted(measured[state.label], key=lambda step: order[step.temperature]),
                     splits[state.label])
            for state in found]
    return CellRun(process.name, cell.name, runs, time.monotonic() - started, rounds)


def settle_again(deck, names, view, found, measured, folder):
    """A rejected step is measured again alone from the states stage's settle starts, and the
    first start that converges and keeps every level stands in measured; otherwise the step
    stays rejected with the reason of every start."""
    again = [(state, [step.temperature], start) for state in found
             for step in measured[state.label] if not step.accepted for start in SETTLES]
    blocks = session(deck(again), folder, "temperature")
    for state in found:
        for number, step in enumerate(measured[state.label]):
            if step.accepted:
                continue
            tried = []
            for start in SETTLES:
                temperatures = [step.temperature]
                block = spice.expected_block(blocks, state.index,
                                             sweep_name(temperatures, start),
                                             f"{view.cell.name} {state.label}")
                if not block.converged:
                    tried.append(f"{start} not converged: {messages(block)}")
                    continue
                steps = read_data(folder / data_name(state, temperatures, start), names,
                                  temperatures, True)
                retry, = judge(view, state, steps, 1, start)
                if retry.accepted:
                    measured[state.label][number] = retry
                    break
                tried.append(f"{start}: {retry.reason}")
            else:
                step.reason = "; ".join([step.reason] + tried)
