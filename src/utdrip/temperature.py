import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import netlist, spice, states
from .compare import grade
from .config import REPORTS, ROOT, SUPPLY_PINS, TRUSTED_MAX_C, ConfigError, load
from .liberty.kit import KitError, read_kit
from .plots import temperature_plot
from .records import BUILD, read_states

COLDEST_C, HOTTEST_C, STEP_C = -40.0, 175.0, 5.0
KELVIN = 273.15
BOLTZMANN_EV = 8.617333262e-5     # eV/K
WIDE_FIT_C = (COLDEST_C, TRUSTED_MAX_C)
LOCAL_FIT_C = (100.0, TRUSTED_MAX_C)
HOT_C = 150.0
KIT_C = 100.0
MIN_R2 = 0.99
MIN_FIT_POINTS = 3
FALL_PCT = 1.0
AGREE_PCT = 5.0
AGREE_FLOOR_W = 1e-17
RELEASE_POINTS = round(1 / states.RELEASE_STEP) + 1
ITL2 = 500
GRID_SLACK_C = 1e-6
SETTLES = ("settle_low", "settle_high")     # starts of a rejected step measured again
STEP_COLUMNS = (["process", "cell", "state", "temperature_C", "status", "reason", "reached",
                 "start", "total_W"] + [f"power_{pin}_W" for pin in SUPPLY_PINS])


class TemperatureError(Exception):
    pass


class FitError(ValueError):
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


def graded_at_100(config, process):
    """Whether the kit ships a 100 C table of the process, as the configuration lists."""
    return kit_corner(process) in config.temperature["kit_corners"]


def process_label(corner):
    return f"{corner.models} {corner.vdd:.2f} V"


def compared_corners(config, process):
    """Configured corners of this process and supply whose temperature is a sweep step."""
    found = []
    for corner in config.corners:
        if corner.models != process.models or not math.isclose(corner.vdd, process.vdd):
            continue
        if not on_grid(corner.temp):
            continue
        if corner.gmin != process.gmin:
            raise ConfigError(f"{corner.name} runs at gmin {corner.gmin:g} S and the "
                              f"{process_label(process)} sweep at {process.gmin:g} S, so the "
                              f"two can't be compared")
        found.append(corner)
    return found


def kit_corner(process):
    """The kit's 100 C corner of a process: ss_n40C_1v60 gives ss_100C_1v60."""
    return f"{process.models}_{KIT_C:g}C_{process.name.rsplit('_', 1)[1]}"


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
    nodes = states.free_nodes(subckt, cell)
    index = {node.name: number for number, node in enumerate(nodes, 1)}
    names = states.printed_names(subckt, cell, states.SINGLE)
    named = any(node.named for node in nodes)
    entries = []
    for state, temperatures, *rest in sweeps:
        start = rest[0] if rest else None
        entries.append({"index": state.index, "name": sweep_name(temperatures, start),
                        "alters": state.alters, "start": start,
                        "starts": start_alters(nodes, start, process.vdd),
                        "holds": states.hold_alters(state, index, process.vdd),
                        "analysis": analysis(temperatures, named, start),
                        "data": data_name(state, temperatures, start)})
    return spice.render(
        "temperature.sp.j2", title=cell.name, process=process_label(process), corner=process,
        gmin=f"{process.gmin:g}", models=config.deck_models(process),
        instances=[states.deck_instance(cell, subckt, str(netlist_path), states.SINGLE,
                                        process.vdd)],
        free_nodes=nodes, named=named, hold_ohms=f"{states.HOLD_OHMS:g}",
        probes=[name for name in names if name.startswith("@")], columns=columns(names),
        sweeps=entries, itl2=ITL2, **states.tolerances_of(config))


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
    """Every step checked and booked as an observation of the states stage is."""
    found = []
    for temperature, values in steps:
        block = spice.Block(state.index, sweep_name([temperature]), values=values, closed=True)
        observation, booked, reason = view.observe(block, state)
        if observation is None:
            found.append(Step(temperature, False, reason, reached, start=start))
        else:
            found.append(Step(temperature, True, "", reached, booked.total, dict(booked.power),
                              start))
    return found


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
    names = states.printed_names(subckt, cell, states.SINGLE)
    named = any(node.named for node in view.nodes)
    where = Path(run_root) / f"{process.models}_{process.vdd:g}__{cell.short}"
    started = time.monotonic()

    measured = {state.label: [] for state in found}
    splits = {state.label: [] for state in found}
    pending = [(state, grid()) for state in found]
    rounds = 0
    while pending:
        folder = Path(f"{where}__{rounds}")
        blocks = session(build_deck(config, process, cell, subckt, netlist_path, pending),
                         folder, "temperature")
        halved = []
        for state, temperatures in pending:
            block = spice.expected_block(blocks, state.index, sweep_name(temperatures),
                                         f"{cell.name} {state.label}")
            if block.converged:
                steps = read_data(folder / data_name(state, temperatures), names,
                                  temperatures, named)
                measured[state.label] += judge(view, state, steps, len(temperatures))
            elif len(temperatures) == 1:
                measured[state.label].append(Step(temperatures[0], False,
                                                  f"not converged: {messages(block)}", 1))
            else:
                splits[state.label].append((temperatures[0], temperatures[-1], messages(block)))
                halved += [(state, half) for half in halves(temperatures)]
        pending = halved
        rounds += 1

    # A rejected step is measured again alone from the states stage's settle starts, and the
    # first start that converges and keeps every level stands; otherwise it stays rejected.
    again = [(state, [step.temperature], start) for state in found
             for step in measured[state.label] if not step.accepted for start in SETTLES]
    if again:
        folder = Path(f"{where}__settles")
        blocks = session(build_deck(config, process, cell, subckt, netlist_path, again),
                         folder, "temperature")
        for state in found:
            for number, step in enumerate(measured[state.label]):
                if step.accepted:
                    continue
                tried = []
                for start in SETTLES:
                    temperatures = [step.temperature]
                    block = spice.expected_block(blocks, state.index,
                                                 sweep_name(temperatures, start),
                                                 f"{cell.name} {state.label}")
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
        rounds += 1

    order = {temperature: number for number, temperature in enumerate(grid())}
    runs = [StateRun(state.label, state.when,
                     sorted(measured[state.label], key=lambda step: order[step.temperature]),
                     splits[state.label])
            for state in found]
    return CellRun(process.name, cell.name, runs, time.monotonic() - started, rounds)


# ARRHENIUS
def kelvin(celsius):
    return celsius + KELVIN


@dataclass
class Fit:
    points: int
    slope: float          # ln(W) per 1/K
    intercept: float      # ln(W)
    r2: float             # of ln(W)

    @property
    def energy_eV(self):
        return -self.slope * BOLTZMANN_EV

    def power(self, celsius):
        return math.exp(self.intercept + self.slope / kelvin(celsius))


def arrhenius(celsius, watts):
    """Least-squares line of ln P against 1/T."""
    if len(celsius) != len(watts):
        raise FitError(f"{len(celsius)} temperatures for {len(watts)} figures")
    if len(celsius) < MIN_FIT_POINTS:
        raise FitError(f"{len(celsius)} accepted steps, {MIN_FIT_POINTS} needed")
    for temperature, power in zip(celsius, watts):
        if not (math.isfinite(power) and power > 0):
            raise FitError(f"{power:g} W at {temperature:g} C is not a positive power")
    x = 1.0 / np.array([kelvin(value) for value in celsius])
    y = np.log(np.array(watts, dtype=float))
    spread = x - x.mean()
    slope = float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))
    intercept = float(y.mean() - slope * x.mean())
    residual = float(np.sum((y - intercept - slope * x) ** 2))
    total = float(np.sum((y - y.mean()) ** 2))
    r2 = 1.0 - residual / total if total > 0 else 1.0
    return Fit(len(celsius), slope, intercept, r2)


def single_energy(fit):
    """The activation energy (eV), or None where one line does not describe the range."""
    return fit.energy_eV if fit.r2 >= MIN_R2 else None


def fit_over(steps, span):
    """(fit, reason) over the accepted steps inside span (C, both ends included)."""
    kept = [(step.temperature, step.total_W) for step in steps
            if step.accepted and span[0] <= step.temperature <= span[1]]
    try:
        return arrhenius([point[0] for point in kept], [point[1] for point in kept]), ""
    except FitError as error:
        return None, str(error)


def hot_ratio(steps):
    """(P(150 C) over the 100 to 125 C fit extrapolated to 150 C, reason)."""
    local, reason = fit_over(steps, LOCAL_FIT_C)
    if local is None:
        return None, f"no fit over {LOCAL_FIT_C[0]:g} to {LOCAL_FIT_C[1]:g} C: {reason}"
    hot = [step for step in steps if abs(step.temperature - HOT_C) < GRID_SLACK_C]
    if not hot or not hot[0].accepted:
        return None, f"{HOT_C:g} C step rejected" + (f": {hot[0].reason}" if hot else "")
    return hot[0].total_W / local.power(HOT_C), ""


@dataclass
class Fall:
    first_C: float
    last_C: float
    first_W: float
    last_W: float

    @property
    def change_pct(self):
        return 100.0 * (self.last_W - self.first_W) / self.first_W


def falls(steps, pct=FALL_PCT):
    """Spans over which the figure drops by more than pct between neighbouring accepted steps,
    taken from cold to hot."""
    kept = sorted((step.temperature, step.total_W) for step in steps if step.accepted)
    found = []
    for (cool, before), (warm, after) in zip(kept, kept[1:]):
        if after < before * (1.0 - pct / 100.0):
            if found and found[-1].last_C == cool:
                found[-1].last_C, found[-1].last_W = warm, after
            else:
                found.append(Fall(cool, warm, before, after))
    return found


@dataclass
class Trend:
    wide: Fit | None
    wide_reason: str
    energy_eV: float | None
    ratio: float | None
    ratio_reason: str
    falls: list
    rejected: list


def trend(steps):
    wide, wide_reason = fit_over(steps, WIDE_FIT_C)
    ratio, ratio_reason = hot_ratio(steps)
    return Trend(wide, wide_reason, single_energy(wide) if wide else None, ratio, ratio_reason,
                 falls(steps), [step for step in steps if not step.accepted])


# AGREEMENT WITH THE STATES STAGE
def agrees(sweep_W, states_W):
    """(within, bound in W) of the sweep's figure against the states stage's."""
    bound = max(AGREE_PCT / 100.0 * abs(states_W), AGREE_FLOOR_W)
    return abs(sweep_W - states_W) <= bound, bound


@dataclass
class Agreement:
    corner: str
    rows: list
    failure: str = ""         # the comparison could not run at all

    @property
    def failed(self):
        return bool(self.failure) or any(not row["within"] for row in self.rows)


def compare_corner(corner, runs, build=BUILD):
    try:
        table = read_states(corner.name, build)
    except (FileNotFoundError, ValueError) as error:
        return Agreement(corner.name, [], str(error))
    rows = []
    for run in runs:
        records = {record["state"]: record
                   for record in table[table["cell"] == run.cell].to_dict("records")}
        swept = {state.label for state in run.states}
        for label in sorted(set(records) - swept):
            rows.append({"cell": run.cell, "state": label, "states_W": None, "sweep_W": None,
                         "bound_W": None, "within": False,
                         "reason": "in the states table and not swept"})
        for state in run.states:
            row = {"cell": run.cell, "state": state.label, "states_W": None, "sweep_W": None,
                   "bound_W": None, "within": False, "reason": ""}
            rows.append(row)
            record = records.get(state.label)
            step = state.at(corner.temp)
            if record is None:
                row["reason"] = f"not in build/states/{corner.name}.csv"
                continue
            if record["status"] != "pass":
                row["reason"] = f"failed in the states stage: {record['reason']}"
                continue
            row["states_W"] = float(record["total_W"])
            if not math.isfinite(row["states_W"]):
                row["states_W"], row["reason"] = None, "no total_W in the states table"
                continue
            if not step.accepted:
                row["reason"] = f"{corner.temp:g} C step rejected: {step.reason}"
                continue
            row["sweep_W"] = step.total_W
            row["within"], row["bound_W"] = agrees(step.total_W, row["states_W"])
            if not row["within"]:
                row["reason"] = "outside the bound"
    return Agreement(corner.name, rows)


# KIT AT 100 C
@dataclass
class KitGrade:
    process: str
    corner: str
    path: Path | None
    rows: list
    median_pct: float | None
    failure: str = ""


def load_kit(path, cells):
    """(kit, reason); a kit file that can't be read is a failure of the stage."""
    try:
        return read_kit(path, cells), ""
    except KitError as error:
        return None, str(error)


def grade_kit(process, runs, kit, reason=""):
    """The kit's own 100 C table of a process against the sweep's 100 C step."""
    name = kit_corner(process)
    if kit is None:
        return KitGrade(process.name, name, None, [], None, reason)
    rows = []
    for run in runs:
        groups = kit[run.cell].groups
        for state in run.states:
            hits, twice = grade.match(groups, grade.parse_state(state.label))
            step = state.at(KIT_C)
            row = {"cell": run.cell, "state": state.label, "sweep_W": step.total_W,
                   "shipped_W": None, "error_pct": None, "digit": None, "note": ""}
            rows.append(row)
            if not hits:
                row["note"] = "no shipped group matches"
            elif twice:
                row["note"] = "two shipped groups match"
            elif not step.accepted:
                row["note"] = f"{KIT_C:g} C step rejected: {step.reason}"
            else:
                shipped = sum(group.power_W for group in hits)
                row["shipped_W"] = shipped
                row["error_pct"] = 100.0 * (step.total_W - shipped) / shipped
                row["digit"] = grade.digit(step.total_W, shipped)
    try:
        median = grade.kit_median([row["error_pct"] for row in rows if row["digit"] is not None])
    except ValueError as error:
        return KitGrade(process.name, name, kit.path, rows, None, str(error))
    return KitGrade(process.name, name, kit.path, rows, median)


# OUTPUT
def write_steps(path, runs):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=STEP_COLUMNS, restval="")
        writer.writeheader()
        for run in runs:
            for state in run.states:
                for step in state.steps:
                    row = {"process": run.process, "cell": run.cell, "state": state.label,
                           "temperature_C": f"{step.temperature:g}",
                           "status": "pass" if step.accepted else "reject",
                           "reason": step.reason, "reached": step.reached,
                           "start": step.start}
                    if step.accepted:
                        row["total_W"] = f"{step.total_W:.10g}"
                        row.update({f"power_{pin}_W": f"{value:.10g}"
                                    for pin, value in step.power.items()})
                    writer.writerow(row)


def watts(value):
    return "" if value is None else f"{value:.4g}"


def short(cell):
    return cell.split("__", 1)[-1]


def write_report(path, run_line, config, process_list, runs, trends, agreements, kits, wall):
    first, last = grid()[0], grid()[-1]
    named_cells = [cell.short for cell in config.cells if cell.stored()]
    lines = [
        "# Temperature study", "", f"Run: `{run_line}`", "",
        f"Every figure above {TRUSTED_MAX_C:g} C is a model extrapolation, because the models "
        "are used there past the highest temperature they are trusted at.", "",
        f"Each process is swept at its own supply from {first:g} C down to {last:g} C in "
        f"{STEP_C:g} C steps, in one ngspice session per cell. The states of a combinational "
        f"cell are swept with `{analysis(grid(), False)}` from the plain operating point at "
        f"{first:g} C. The states of {', '.join(named_cells) or 'a latch'} are swept with "
        f"`{analysis(grid(), True)}`, so at every step the storage nodes and Q are held at "
        f"the named level through {states.HOLD_OHMS:g} ohm and released in "
        f"{RELEASE_POINTS - 1} steps, starting from the previous step's solution. Every step "
        "is checked as an observation of the states stage is and booked as the states are. "
        "A sweep whose log block reports any convergence message is split in halves that are "
        "run again, down to single steps, so no step is taken from a block with a message. "
        "A step still rejected then is measured again alone from the settle starts of the "
        "states stage (the free nodes that hold no stored level started low, then high, while "
        "the stored levels are held, and released), and the first start that converges and "
        "keeps every level stands. A step rejected from both is named and never interpolated "
        "over. Nothing of this study is written to Liberty.", "",
        "| process | model file | VDD (V) | gmin (S) | reltol | vntol (V) | abstol (A) |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    for process in process_list:
        lines.append(f"| {process_label(process)} | {Path(config.deck_models(process)).name} "
                     f"| {process.vdd:g} | {process.gmin:g} | {config.solver['reltol']:g} "
                     f"| {config.solver['vntol']:g} | {config.solver['abstol']:g} |")
    sessions = sum(run.sessions for run in runs)
    lines += ["", f"Every session runs one ngspice thread with itl2 = {ITL2}. The "
              f"{sessions} sessions of {len(runs)} cell sweeps took {wall:.1f} s wall.", ""]

    # energies and ratios
    lines += [
        "## Activation energy and the 150 C ratio", "",
        f"The energy comes from a least-squares line of ln P against 1/T over the accepted "
        f"steps from {WIDE_FIT_C[0]:g} to {WIDE_FIT_C[1]:g} C, and is given only where that "
        f"line reaches R² ≥ {MIN_R2:g}. The ratio is the {HOT_C:g} C figure over the "
        f"extrapolation to {HOT_C:g} C of a line fitted from {LOCAL_FIT_C[0]:g} to "
        f"{LOCAL_FIT_C[1]:g} C alone.", ""]
    for process in process_list:
        lines += [f"### {process_label(process)}", "",
                  f"| cell | state | Ea (eV) | R² {WIDE_FIT_C[0]:g} to {WIDE_FIT_C[1]:g} C "
                  f"| P at {HOT_C:g} C (W) | ratio to the extrapolation | analyses |",
                  "| --- | --- | ---: | ---: | ---: | ---: | --- |"]
        for run in runs:
            if run.process != process.name:
                continue
            for state in run.states:
                found = trends[(run.process, run.cell, state.label)]
                if found.wide is None:
                    energy, r2 = f"no fit: {found.wide_reason}", ""
                else:
                    energy = ("no single energy" if found.energy_eV is None
                              else f"{found.energy_eV:.3f}")
                    r2 = f"{found.wide.r2:.4f}"
                hot = state.at(HOT_C)
                ratio = f"{found.ratio:.3f}" if found.ratio is not None else found.ratio_reason
                reached = 1 + len(state.splits)
                lines.append(f"| {short(run.cell)} | {state.label} | {energy} | {r2} "
                             f"| {watts(hot.total_W)} | {ratio} | {reached} |")
        lines.append("")

    # rejected steps
    lines += ["## Rejected steps", ""]
    rejected = [(run, state, step) for run in runs for state in run.states
                for step in state.steps if not step.accepted]
    lines += [f"- {process_label(config.corner(run.process))}, {short(run.cell)} {state.label}, "
              f"{step.temperature:g} C: {step.reason}" for run, state, step in rejected]
    lines += ["- none"] if not rejected else []
    lines.append("")

    # settle starts
    lines += ["## Steps measured again from a settle start", ""]
    settled = [(run, state, step) for run in runs for state in run.states
               for step in state.steps if step.accepted and step.start != "sweep"]
    lines += [f"- {process_label(config.corner(run.process))}, {short(run.cell)} {state.label}, "
              f"{step.temperature:g} C: {step.start}, {watts(step.total_W)} W"
              for run, state, step in settled]
    lines += ["- none"] if not settled else []
    lines.append("")

    # halved sweeps
    lines += ["## Halved sweeps", ""]
    halved = [(run, state, split) for run in runs for state in run.states
              for split in state.splits]
    lines += [f"- {process_label(config.corner(run.process))}, {short(run.cell)} {state.label}, "
              f"{first_C:g} to {last_C:g} C: {text}"
              for run, state, (first_C, last_C, text) in halved]
    lines += ["- none"] if not halved else []
    lines.append("")

    # falling leakage
    lines += ["## Leakage that falls as temperature rises", "",
              f"A state is listed where its figure drops by more than {FALL_PCT:g}% between "
              "neighbouring accepted steps. Neighbouring drops are joined into one span.", ""]
    falling = [(run, state, span) for run in runs for state in run.states
               for span in trends[(run.process, run.cell, state.label)].falls]
    lines += [f"- {process_label(config.corner(run.process))}, {short(run.cell)} {state.label}: "
              f"{span.first_C:g} to {span.last_C:g} C, {watts(span.first_W)} to "
              f"{watts(span.last_W)} W ({span.change_pct:+.1f}%)"
              for run, state, span in falling]
    lines += ["- none"] if not falling else []
    lines.append("")

    # agreement
    lines += ["## Agreement with the states stage", "",
              f"At every configured corner of a swept process and supply whose temperature is a "
              f"sweep step, the sweep's figure must lie within max({AGREE_PCT:g}%, "
              f"{AGREE_FLOOR_W * 1e15:g} fW) of the states stage's.", "",
              "| corner | states | worst difference | verdict |", "| --- | ---: | --- | --- |"]
    for found in agreements:
        lines.append(f"| {found.corner} | {len(found.rows)} | {worst_text(found)} "
                     f"| {'fails' if found.failed else 'agrees'} |")
    for found in agreements:
        lines += ["", f"### {found.corner}", ""]
        if found.failure:
            lines += [f"Not compared: {found.failure}", ""]
            continue
        lines += ["| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) "
                  "| verdict |", "| --- | --- | ---: | ---: | ---: | ---: | --- |"]
        for row in found.rows:
            difference = ("" if row["sweep_W"] is None or row["states_W"] is None
                          else f"{difference_pct(row):+.2g}")
            verdict = "agrees" if row["within"] else f"fails: {row['reason']}"
            lines.append(f"| {short(row['cell'])} | {row['state']} | {watts(row['states_W'])} "
                         f"| {watts(row['sweep_W'])} | {difference} | {watts(row['bound_W'])} "
                         f"| {verdict} |")
    lines.append("")

    # kit at 100 C
    lines += ["## Kit tables at 100 C", "",
              f"The kit's own {KIT_C:g} C table of each process is graded against the sweep's "
              f"{KIT_C:g} C step with the wafer-map digit of the comparator, so each process "
              "has one shipped point beside the extrapolation. This grading releases nothing.",
              "", "| process | kit corner | graded states | median abs error (%) |",
              "| --- | --- | ---: | ---: |"]
    for found in kits:
        graded = sum(row["digit"] is not None for row in found.rows)
        median = f"{found.median_pct:.1f}" if found.median_pct is not None else found.failure
        lines.append(f"| {process_label(config.corner(found.process))} | {found.corner} "
                     f"| {graded} | {median} |")
    unshipped = [process for process in process_list if not graded_at_100(config, process)]
    if unshipped:
        lines += ["", "The kit ships no 100 C table of "
                  + ", ".join(process_label(process) for process in unshipped) + "."]
    for found in kits:
        lines += ["", f"### {found.corner}", ""]
        if found.path is None:
            lines += [f"Not graded: {found.failure}"]
            continue
        lines += ["| cell | state | sweep (W) | shipped (W) | error (%) | digit |",
                  "| --- | --- | ---: | ---: | ---: | ---: |"]
        for row in found.rows:
            error = f"{row['error_pct']:+.1f}" if row["error_pct"] is not None else row["note"]
            lines.append(f"| {short(row['cell'])} | {row['state']} | {watts(row['sweep_W'])} "
                         f"| {watts(row['shipped_W'])} | {error} "
                         f"| {row['digit'] if row['digit'] is not None else ''} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def difference_pct(row):
    if row["states_W"] == 0:
        return math.inf if row["sweep_W"] else 0.0
    return 100.0 * (row["sweep_W"] - row["states_W"]) / row["states_W"]


def worst_text(found):
    if found.failure:
        return f"not compared: {found.failure}"
    compared = [row for row in found.rows if row["bound_W"] is not None]
    missing = [row for row in found.rows if row["bound_W"] is None]
    parts = []
    if compared:
        row = max(compared, key=lambda item: abs(item["sweep_W"] - item["states_W"])
                  / item["bound_W"])
        parts.append(f"{short(row['cell'])} {row['state']} {difference_pct(row):+.2g}%, "
                     f"{abs(row['sweep_W'] - row['states_W']) / row['bound_W']:.2g} of the "
                     f"bound")
    if missing:
        parts.append(f"{len(missing)} not compared ("
                     + ", ".join(f"{short(row['cell'])} {row['state']}" for row in missing)
                     + ")")
    return "; ".join(parts)


def stage_failures(agreements, kits):
    """A missed or impossible comparison and an unreadable kit fail the stage; a rejected step
    alone does not."""
    failures = []
    for found in agreements:
        if found.failure:
            failures.append(f"{found.corner}: {found.failure}")
        failures += [f"{found.corner} {short(row['cell'])} {row['state']}: {row['reason']}"
                     for row in found.rows if not row["within"]]
    failures += [f"kit {found.corner}: {found.failure}" for found in kits if found.failure]
    return failures


def plot_cells(config, process_list, runs, out_dir):
    paths = []
    for cell in config.cells:
        series = []
        for process in process_list:
            for run in runs:
                if run.cell != cell.name or run.process != process.name:
                    continue
                for state in run.states:
                    series.append((state.label, process_label(process),
                                   [step.temperature for step in state.steps],
                                   [step.total_W if step.accepted else None
                                    for step in state.steps]))
        paths.append(temperature_plot(Path(out_dir) / f"temperature_{cell.name}.png",
                                      cell.short, series, TRUSTED_MAX_C))
    return paths


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip temperature")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    run_line = (" ".join(["utdrip temperature"] + list(argv if argv is not None else sys.argv[1:]))
                + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))
    try:
        config = load(args.config)
        process_list = processes(config)
        compared = {process.name: compared_corners(config, process) for process in process_list}
        run_root = BUILD / "run" / "temperature"
        cells = [cell.name for cell in config.cells]
        started = time.monotonic()
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            # Each kit file takes seconds to parse, so they are read beside the sessions.
            kit_jobs = {process.name: pool.submit(load_kit,
                                                  config.kit_liberty(kit_corner(process)), cells)
                        for process in process_list if graded_at_100(config, process)}
            jobs = [pool.submit(simulate_cell, config.path, process.name, cell, run_root)
                    for process in process_list for cell in cells]
            runs = [job.result() for job in jobs]
            kits_read = {name: job.result() for name, job in kit_jobs.items()}
        wall = time.monotonic() - started
    except (TemperatureError, ConfigError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"temperature: FAIL {error}", file=sys.stderr)
        return 1

    for run in runs:
        rejected = sum(not step.accepted for state in run.states for step in state.steps)
        splits = sum(len(state.splits) for state in run.states)
        print(f"temperature: {process_label(config.corner(run.process))} {short(run.cell)}: "
              f"{len(run.states)} states, {rejected} rejected steps, {splits} sweeps halved, "
              f"{run.sessions} sessions, {run.seconds:.1f} s", flush=True)
    write_steps(BUILD / "temperature" / "steps.csv", runs)
    trends = {(run.process, run.cell, state.label): trend(state.steps)
              for run in runs for state in run.states}
    agreements = [compare_corner(corner, [run for run in runs if run.process == process.name])
                  for process in process_list for corner in compared[process.name]]
    kits = [grade_kit(process, [run for run in runs if run.process == process.name],
                      *kits_read[process.name])
            for process in process_list if graded_at_100(config, process)]
    write_report(REPORTS / "temperature.md", run_line, config, process_list, runs,
                 trends, agreements, kits, wall)
    plot_cells(config, process_list, runs, REPORTS / "plots")

    failures = stage_failures(agreements, kits)
    for found in agreements:
        print(f"temperature: {found.corner} against the states stage: {worst_text(found)}")
    for found in kits:
        if found.median_pct is not None:
            print(f"temperature: kit {found.corner} median abs error {found.median_pct:.1f}%")
    for failure in failures:
        print(f"temperature: FAIL {failure}")
    print(f"temperature: {len(runs)} cell sweeps in {sum(run.sessions for run in runs)} "
          f"sessions, {wall:.1f} s wall, {(REPORTS / 'temperature.md').relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
