import csv
import math
from pathlib import Path

from .. import states
from ..config import SUPPLY_PINS, TRUSTED_MAX_C
from ..plots import temperature_plot
from .agreement import AGREE_FLOOR_W, AGREE_PCT
from .fits import FALL_PCT, HOT_C, LOCAL_FIT_C, MIN_R2, WIDE_FIT_C
from .kit import KIT_C, graded_at_100
from .sweep import RELEASE_POINTS, STEP_C, analysis, grid, process_label

STEP_COLUMNS = (["process", "cell", "state", "temperature_C", "status", "reason", "reached",
                 "start", "total_W"] + [f"power_{pin}_W" for pin in SUPPLY_PINS])


# STEPS TABLE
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


# NAMES AND FIGURES
def watts(value):
    return "" if value is None else f"{value:.4g}"


def short(cell):
    return cell.split("__", 1)[-1]


def named_state(config, run, state):
    return f"{process_label(config.corner(run.process))}, {short(run.cell)} {state.label}"


def listed(heading, items, intro=()):
    return [heading, "", *intro] + (items or ["- none"]) + [""]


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
                     for row in found.rows if not row["within"] and not row.get("left_out")]
    failures += [f"kit {found.corner}: {found.failure}" for found in kits if found.failure]
    return failures


# REPORT
def write_report(path, run_line, config, process_list, runs, trends, agreements, kits, wall,
                 every=False):
    lines = (method_section(run_line, config, process_list, runs, wall, every)
             + energy_section(process_list, runs, trends)
             + rejected_section(config, runs)
             + settled_section(config, runs)
             + halved_section(config, runs)
             + falling_section(config, runs, trends)
             + agreement_section(agreements)
             + kit_section(config, process_list, kits))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def method_section(run_line, config, process_list, runs, wall, every=False):
    first, last = grid()[0], grid()[-1]
    swept = {run.cell for run in runs}
    named_cells = [cell.short for cell in config.cells if cell.stored() and cell.name in swept]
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
        config.scope_sentence(every) + " A corner is compared with the sweeps of the cells of "
        "the libraries characterised there.", "",
        "| process | model file | VDD (V) | gmin (S) | reltol | vntol (V) | abstol (A) |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    for process in process_list:
        lines.append(f"| {process_label(process)} | {Path(config.deck_models(process)).name} "
                     f"| {process.vdd:g} | {process.gmin:g} | {config.solver['reltol']:g} "
                     f"| {config.solver['vntol']:g} | {config.solver['abstol']:g} |")
    sessions = sum(run.sessions for run in runs)
    lines += ["", f"Every session runs one ngspice thread with itl1 = {config.temperature['itl1']} "
              f"and itl2 = {config.temperature['itl2']}, or itl2 = "
              f"{config.temperature['itl2_held']} in a cell with a stored level. The "
              f"{sessions} sessions of {len(runs)} cell sweeps took {wall:.1f} s wall.", ""]
    return lines


def energy_section(process_list, runs, trends):
    lines = [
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
    return lines


def rejected_section(config, runs):
    return listed("## Rejected steps", [
        f"- {named_state(config, run, state)}, {step.temperature:g} C: {step.reason}"
        for run in runs for state in run.states for step in state.steps if not step.accepted])


def settled_section(config, runs):
    return listed("## Steps measured again from a settle start", [
        f"- {named_state(config, run, state)}, {step.temperature:g} C: {step.start}, "
        f"{watts(step.total_W)} W"
        for run in runs for state in run.states for step in state.steps
        if step.accepted and step.start != "sweep"])


def halved_section(config, runs):
    return listed("## Halved sweeps", [
        f"- {named_state(config, run, state)}, {first_C:g} to {last_C:g} C: {text}"
        for run in runs for state in run.states for first_C, last_C, text in state.splits])


def falling_section(config, runs, trends):
    intro = [f"A state is listed where its figure drops by more than {FALL_PCT:g}% between "
             "neighbouring accepted steps. Neighbouring drops are joined into one span.", ""]
    return listed("## Leakage that falls as temperature rises", [
        f"- {named_state(config, run, state)}: {span.first_C:g} to {span.last_C:g} C, "
        f"{watts(span.first_W)} to {watts(span.last_W)} W ({span.change_pct:+.1f}%)"
        for run in runs for state in run.states
        for span in trends[(run.process, run.cell, state.label)].falls], intro)


def agreement_section(agreements):
    lines = ["## Agreement with the states stage", "",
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
            verdict = ("agrees" if row["within"] else row["reason"] if row.get("left_out")
                       else f"fails: {row['reason']}")
            lines.append(f"| {short(row['cell'])} | {row['state']} | {watts(row['states_W'])} "
                         f"| {watts(row['sweep_W'])} | {difference} | {watts(row['bound_W'])} "
                         f"| {verdict} |")
    lines.append("")
    return lines


def kit_section(config, process_list, kits):
    lines = ["## Kit tables at 100 C", "",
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
    unswept = sorted({cell for found in kits for cell in found.unswept})
    if unswept:
        lines += ["", "Not in the study sample, so not swept and not graded here: "
                  + ", ".join(short(cell) for cell in unswept) + "."]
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
    return lines


# PLOTS
def plot_cells(config, process_list, runs, out_dir):
    paths = []
    swept = {run.cell for run in runs}
    for cell in config.cells:
        if cell.name not in swept:
            continue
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
