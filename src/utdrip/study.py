import argparse
import datetime
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import netlist, screen, spice, states
from .config import CONFIG, REPORTS, ConfigError, load, loosest_reltol
from .records import BUILD

TOLERANCE_STEPS = {
    "reltol": [1e-3, 1e-4, 1e-5],
    "vntol": [1e-6, 1e-7, 1e-8, 1e-9],
    "abstol": [1e-18, 1e-19, 1e-20, 1e-21, 1e-22],
}
MOVE_PCT = 0.5


# GMIN
def observation_table(config_path, corner, cell, blocks):
    """{(state label, observation): (converged, reason, {pin: A}, total W, {pin: booked W})}."""
    config = load(config_path)
    corner_entry, cell_entry, subckt, _ = netlist.prepare(
        config, corner, cell, BUILD / "netlists")
    view = states.Cellview(subckt, cell_entry, corner_entry, states.settings_of(config))
    by_key = spice.index_blocks(blocks)
    table = {}
    for state in states.enumerate_states(subckt, cell_entry, corner_entry.vdd):
        for name in states.OBSERVATIONS:
            block = spice.expected_block(by_key, state.index, name, f"{cell} {state.label}")
            observation, booked, reason = view.observe(block, state)
            currents = states.power_pins(observation["drawn"]) if observation else {}
            table[(state.label, name)] = (observation is not None, reason, currents,
                                          booked.total if booked else None,
                                          booked.power if booked else {})
    return table


def state_passes(table, label, settings):
    """The screen of one state over the observations of one session."""
    converged = {name: row[2] for (state, name), row in table.items()
                 if state == label and row[0]}
    result = screen.screen(converged, settings["range_pct"], settings["floor_A"],
                           settings["min_accepted"])
    return result


def screened(results, candidates, settings):
    """Candidates at which every state of every cell passes its screen."""
    return sorted((gmin for gmin in candidates
                   if all(state_passes(table, label, settings).passed
                          for table in results[gmin].values()
                          for label in {state for state, _ in table})),
                  reverse=True)


def choose_gmin(results, candidates, settings):
    """The screen rule: lowest candidate at which every state passes its screen."""
    clean = screened(results, candidates, settings)
    return min(clean) if clean else None


def all_converged(results, candidates):
    """Candidates at which every observation of every state converged."""
    return sorted((gmin for gmin in candidates
                   if all(row[0] for table in results[gmin].values() for row in table.values())),
                  reverse=True)


def shares(table, label):
    """Median booked power (W) of each supply pin over the converged observations."""
    powers = [row[4] for (state, _), row in table.items() if state == label and row[0]]
    return {pin: statistics.median(power[pin] for power in powers) for pin in powers[0]}


def resolved_shares(fine, coarse, settings):
    """Rail shares (W) that move by less than 5% or the floor between gmin and ten times it."""
    floor = settings["resolve_floor_W"]
    found = []
    for cell, table in fine.items():
        for label in sorted({state for state, _ in table}):
            if not (state_passes(table, label, settings).passed
                    and state_passes(coarse[cell], label, settings).passed):
                continue
            low, high = shares(table, label), shares(coarse[cell], label)
            for pin, value in low.items():
                if abs(value) > floor and abs(high[pin] - value) < max(0.05 * abs(value), floor):
                    found.append((abs(value), cell, label, pin))
    return found


# TOLERANCES
def moved(fine, coarse, floor):
    """Largest relative move (%) of any pin current; a move within the floor counts as none."""
    worst = 0.0
    for pin, value in fine.items():
        delta = abs(coarse[pin] - value)
        if delta <= floor:
            continue
        worst = max(worst, delta / abs(value) * 100.0 if value else float("inf"))
    return worst


def written(row):
    """The figures an observation books: power per supply pin and the total, in W."""
    return dict(row[4], total=row[3])


def tolerance_verdict(loose, tight, floor, power_floor):
    """(worst move of the booked figures, observations not converged in both runs, worst move
    of any raw pin current) over the observations converged in both runs."""
    worst, raw, skipped = 0.0, 0.0, []
    for key, row in tight.items():
        other = loose[key]
        if not (row[0] and other[0]):
            skipped.append(key)
            continue
        worst = max(worst, moved(written(row), written(other), power_floor))
        raw = max(raw, moved(row[2], other[2], floor))
    if len(skipped) == len(tight):
        worst = raw = float("inf")
    return worst, skipped, raw


def choose_tolerance(verdicts, steps):
    """Loosest value whose booked figures move less than MOVE_PCT when tightened tenfold."""
    passing = [value for value in steps if verdicts[value][0] < MOVE_PCT]
    return max(passing) if passing else None


def printed(value):
    """A setting as the deck prints it; 1e-18 / 10 is 1.0000000000000001e-19 in floating point."""
    return float(f"{value:g}")


def tolerance_runs(steps):
    """Every value of a setting and its tenfold tighter twin, once each by printed value."""
    return sorted({printed(value) for step in steps for value in (step, step / 10)}, reverse=True)


def held_looser(held, chosen):
    """A held setting must be at least as tight as the study's choice: no larger, for gmin and
    for each tolerance."""
    return chosen is None or printed(held) > printed(chosen)


def offered_steps(config):
    """The steps of each setting the study may choose, and the reltol steps withheld because
    an agreement bound on the states runs would then judge the solver's tolerance."""
    limit = loosest_reltol({"screen": config.screen, "reference": config.reference}, "solver")
    offered = dict(TOLERANCE_STEPS)
    withheld = []
    if limit is not None:
        offered["reltol"] = [value for value in TOLERANCE_STEPS["reltol"]
                             if printed(value) <= limit]
        withheld = [value for value in TOLERANCE_STEPS["reltol"] if printed(value) > limit]
    return offered, withheld, limit


# RUNS
def study_corners(config):
    """(corners of the gmin study, corners of the tolerance study), each a list of names in
    configuration order."""
    names = [corner.name for corner in config.corners]
    gmin = list(config.solver.get("corners", names))
    tolerance = list(config.solver.get("tolerance_corners", []))
    if not tolerance:
        raise ConfigError(f"[solver] in {config.path.name} names no tolerance_corners")
    stray = [name for name in gmin + tolerance if name not in names]
    if stray:
        raise ConfigError(f"[solver] names corners that are not configured: {stray}")
    missing = [name for name in tolerance if name not in gmin]
    if missing:
        raise ConfigError(f"[solver] studies tolerances at {missing} but not gmin there")
    return [name for name in names if name in gmin], [name for name in names
                                                      if name in tolerance]


def studied_at(config, every=False):
    """{corner: cells} of the study: the sample, or every cell, at each corner of the study
    that characterises their library and does not leave them out."""
    cells = config.studied(every)
    gmin_corners, _ = study_corners(config)
    return {corner.name: [cell for cell in cells if cell in config.proved_at(corner)]
            for corner in config.corners if corner.name in gmin_corners}


def run_study(config_path, workers, out, reuse=False, every=False):
    config = load(config_path)
    settings = states.settings_of(config)
    studied = studied_at(config, every)
    _, tolerance_corners = study_corners(config)
    run_root = BUILD / "run" / "study"
    candidates = [float(value) for value in config.solver["gmin_candidates"]]
    base = {name: config.solver[name] for name in ("reltol", "vntol", "abstol")}
    jobs, held = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:

        def submit(corner_name, cell, folder, gmin, overrides):
            # A run at the configuration's own gmin and tolerances is the states stage's
            # session of the cell, deck for deck, so its log is read again where it stands.
            if (printed(gmin) == printed(config.corner(corner_name).gmin)
                    and all(printed(value) == printed(base[name])
                            for name, value in (overrides or {}).items())):
                key = (corner_name, cell.name)
                if key not in held:
                    held[key] = pool.submit(
                        states.simulate, config_path, corner_name, cell.name,
                        BUILD / "run" / "states", gmin, None, BUILD / "netlists", False, True)
                return held[key]
            return pool.submit(states.simulate, config_path, corner_name, cell.name, folder,
                               gmin, overrides, BUILD / "netlists", False, reuse)

        offered, withheld, limit = offered_steps(config)
        for cell in states.heaviest_first(config.studied(every)):
            for corner_name, cells in studied.items():
                if cell not in cells:
                    continue
                for gmin in candidates:
                    jobs[("gmin", corner_name, cell.name, gmin)] = submit(
                        corner_name, cell, run_root / f"gmin_{gmin:g}", gmin, None)
                if corner_name not in tolerance_corners:
                    continue
                for name, steps in offered.items():
                    for value in tolerance_runs(steps):
                        jobs[("tol", corner_name, name, cell.name, value)] = submit(
                            corner_name, cell, run_root / f"{name}_{value:g}",
                            config.corner(corner_name).gmin, dict(base, **{name: value}))

        gmin_results = {}
        for corner_name, cells in studied.items():
            gmin_results[corner_name] = {}
            for gmin in candidates:
                tables = {}
                for cell in cells:
                    blocks, _ = jobs[("gmin", corner_name, cell.name, gmin)].result()
                    tables[cell.short] = observation_table(config_path, corner_name, cell.name,
                                                           blocks)
                gmin_results[corner_name][gmin] = tables
            print(f"study: gmin at {corner_name} done", flush=True)

        tolerance_tables = {}
        for key, future in jobs.items():
            if key[0] != "tol":
                continue
            _, corner_name, name, cell, value = key
            blocks, _ = future.result()
            tolerance_tables[(corner_name, name, config.cell(cell).short, value)] = (
                observation_table(config_path, corner_name, cell, blocks))
        print("study: tolerances done", flush=True)

    floor = config.screen["floor_A"]
    verdicts = {}
    for name, steps in offered.items():
        verdicts[name] = {}
        for value in steps:
            worst, raw, skipped = 0.0, 0.0, []
            for corner_name in tolerance_corners:
                power_floor = floor * config.corner(corner_name).vdd
                for cell in studied[corner_name]:
                    loose = tolerance_tables[(corner_name, name, cell.short, printed(value))]
                    tight = tolerance_tables[(corner_name, name, cell.short, printed(value / 10))]
                    move, missing, current = tolerance_verdict(loose, tight, floor, power_floor)
                    worst, raw = max(worst, move), max(raw, current)
                    skipped += [(corner_name, cell.short) + key for key in missing]
            verdicts[name][value] = (worst, skipped, raw)
    return write_report(out, config, settings, candidates, gmin_results, verdicts,
                        (offered, withheld, limit), every)


def fmt(value):
    return f"{value:.4g}"


def median_total(results, gmin, cell, label):
    totals = [row[3] for name in states.OBSERVATIONS
              for row in [results[gmin][cell][(label, name)]] if row[0]]
    return statistics.median(totals) if totals else None


def gmin_lines(corner, results, candidates, settings):
    """The table and verdict of one corner; returns (lines, chosen gmin)."""
    passing = screened(results, candidates, settings)
    chosen = min(passing) if passing else None
    converged = all_converged(results, candidates)
    lines = [f"### {corner.name}", ""]
    lines += ["| cell | state | " + " | ".join(f"{gmin:g} S" for gmin in candidates) + " |",
              "|" + " --- |" * (2 + len(candidates))]
    for cell, table in results[candidates[0]].items():
        for label in dict.fromkeys(label for label, _ in table):
            cells = []
            for gmin in candidates:
                count = sum(results[gmin][cell][(label, name)][0] for name in states.OBSERVATIONS)
                median = median_total(results, gmin, cell, label)
                shown = fmt(median * 1e12) if median is not None else "-"
                cells.append(f"{count}/{len(states.OBSERVATIONS)}, {shown}")
            lines.append(f"| {cell} | {label} | " + " | ".join(cells) + " |")

    def listed(values):
        return ", ".join(f"{gmin:g} S" for gmin in sorted(values, reverse=True)) or "none"

    lines += ["", f"- Every observation converged at: {listed(converged)}.",
              f"- Every state passed its screen at: {listed(passing)}.",
              f"- Chosen by the screen rule: {f'{chosen:g} S' if chosen else 'none'}; "
              f"utdrip.toml holds {corner.gmin:g} S."]
    if converged and chosen is not None and min(converged) != chosen:
        lowest = min(converged)
        ratios = []
        for cell, table in results[chosen].items():
            for label in dict.fromkeys(label for label, _ in table):
                at_chosen = median_total(results, chosen, cell, label)
                at_lowest = median_total(results, lowest, cell, label)
                if at_chosen and at_lowest:
                    ratios.append((at_lowest / at_chosen, cell, label))
        ratio, cell, label = max(ratios)
        lines.append(f"- The convergence rule would take {lowest:g} S, where {cell} {label} "
                     f"reads {ratio:.4g} times its value at {chosen:g} S.")
    failures = sorted({f"{gmin:g} S: {cell} {label} {name} ({reason[:60]})"
                       for gmin in candidates for cell, table in results[gmin].items()
                       for (label, name), (ok, reason, *_) in table.items() if not ok})
    lines.append("")
    if failures:
        lines += ["Observations that did not converge:", ""]
        lines += [f"- {failure}" for failure in failures[:40]]
        if len(failures) > 40:
            lines.append(f"- and {len(failures) - 40} more")
        lines.append("")
    return lines, chosen


def unstudied_sentence(config):
    gmin_corners, _ = study_corners(config)
    others = [corner for corner in config.corners if corner.name not in gmin_corners]
    if not others:
        return "gmin is studied at every configured corner."
    held = sorted({corner.gmin for corner in others})
    return (f"gmin is studied at {', '.join(gmin_corners)}. The other {len(others)} corners "
            f"hold {', '.join(f'{value:g} S' for value in held)} without a study of their own; "
            "the states stage's screen judges convergence there, and its run at ten times gmin "
            "marks every share that gmin moves.")


def write_report(out, config, settings, candidates, gmin_results, verdicts, steps, every=False):
    offered, withheld, limit = steps
    lines = ["# Solver settings", ""]
    lines += [
        "We choose gmin per corner as the lowest candidate at which every state of every cell "
        "passes its screen (the screen rule). Each corner below also lists the candidates at "
        "which every observation converged, which is the plan's rule, and what that rule would "
        "take. reltol, vntol and abstol are the loosest "
        f"values whose booked state figures move by less than {MOVE_PCT}% when each is tightened "
        f"tenfold at {' and '.join(study_corners(config)[1])}, each observation compared on "
        "its own, and abstol is held "
        "three decades below the smallest resolved pin current. A current that moves by no "
        f"more than the screening floor ({config.screen['floor_A']:g} A) counts as unmoved. "
        "`make study` fails when utdrip.toml holds any setting looser (larger) than the chosen "
        "one, on whatever cells the run took; a tighter one stands.",
        "",
        "The chosen settings apply to every cell in every stage. "
        + config.scope_sentence(every) + " A corner takes the cells of the libraries "
        "characterised there, less the cells it leaves out.",
        "",
        unstudied_sentence(config),
        "",
        f"Made by `make study` (`utdrip study`) on {datetime.date.today().isoformat()}; "
        "the decks and logs are under build/run/study.",
        "",
        "## gmin", "",
        "Converged observations out of all observations of each state, and the total "
        "leakage (pW, median of the converged observations).",
        "",
    ]
    smallest, disagreements = [], []
    for corner in config.corners:
        if corner.name not in gmin_results:
            continue
        results = gmin_results[corner.name]
        corner_lines, chosen = gmin_lines(corner, results, candidates, settings)
        lines += corner_lines
        if chosen is not None and chosen * 10 in results:
            found = resolved_shares(results[chosen], results[chosen * 10], settings)
            smallest += [(value / corner.vdd, corner.name, cell, label, pin)
                         for value, cell, label, pin in found]
        if held_looser(corner.gmin, chosen):
            disagreements.append(f"gmin at {corner.name}: study {chosen}, utdrip.toml {corner.gmin:g}")

    lines += ["## Tolerances", "",
              f"At {' and '.join(study_corners(config)[1])}, with the other two settings at "
              "their utdrip.toml values; each figure is the worst over those corners.", "",
              "Each observation's booked figures (power per supply pin and total) are compared "
              "with the same observation in the run tightened tenfold. The raw pin currents are "
              "shown beside them: a pin that carries a few 1e-18 A while the well carries 1e-12 A "
              "can move by percent while no booked figure moves.", "",
              f"reltol is offered only at {limit:g} or tighter, ten times under the tightest "
              f"agreement bound on these runs (well split {config.screen['split_pct']:g}%, "
              f"observation range {config.screen['range_pct']:g}%), so "
              f"{', '.join(f'{value:g}' for value in withheld) or 'no step'} is not run.", "",
              "| setting | value | worst move of a booked figure (%) | worst move of a raw pin current (%) | observations not converged in both |",
              "| --- | --- | --- | --- | --- |"]
    for name, table in verdicts.items():
        for value, (worst, skipped, raw) in table.items():
            lines.append(f"| {name} | {value:g} | {fmt(worst)} | {fmt(raw)} | {len(skipped)} |")
    lines.append("")
    least = min(smallest) if smallest else None
    for name, table in verdicts.items():
        chosen = choose_tolerance(table, offered[name])
        if name == "abstol" and least is not None and chosen is not None:
            chosen = min(chosen, least[0] / 1000)
            chosen = max((step for step in offered[name] if step <= chosen), default=None)
        held = config.solver[name]
        lines.append(f"- {name}: chosen {f'{chosen:g}' if chosen else 'none'}, "
                     f"utdrip.toml holds {held:g}.")
        if held_looser(held, chosen):
            disagreements.append(f"{name}: study {chosen}, utdrip.toml {held:g}")
    if least is not None:
        value, corner, cell, label, pin = least
        lines.append(f"- smallest resolved rail share: {value:.4g} A, {cell} {label} {pin} "
                     f"at {corner}.")
    lines.append("")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return disagreements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip study")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=str(REPORTS / "tolerance.md"))
    parser.add_argument("--reuse", action="store_true", help="read logs of unchanged decks again")
    parser.add_argument("--every-cell", action="store_true",
                        help="study every cell, not the study sample")
    args = parser.parse_args(argv)
    started = time.monotonic()
    config = load(args.config)
    cells = config.studied(args.every_cell)
    print(f"study: {len(cells)} of {len(config.cells)} cells"
          f"{'' if args.every_cell else ', the study sample'}", flush=True)
    disagreements = run_study(args.config, args.jobs, args.out, args.reuse, args.every_cell)
    print(f"study: {time.monotonic() - started:.1f} s wall, report in {args.out}")
    for line in disagreements:
        print(f"study: FAIL {line}")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
