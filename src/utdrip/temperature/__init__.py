import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone

from .. import netlist, spice, states
from ..config import REPORTS, ROOT, ConfigError, load
from ..records import BUILD
from .agreement import compare_corner, compared_corners
from .fits import FitError, trend
from .kit import grade_kit, graded_at_100, kit_corner, load_kit
from .report import plot_cells, short, stage_failures, worst_text, write_report, write_steps
from .sweep import TemperatureError, process_label, processes, simulate_cell


def names_at(config, corner):
    return {cell.name for cell in config.cells_at(corner)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip temperature")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--every-cell", action="store_true",
                        help="sweep every cell, not the study sample")
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    run_line = (" ".join(["utdrip temperature"] + list(argv if argv is not None else sys.argv[1:]))
                + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))
    try:
        config = load(args.config)
        process_list = processes(config)
        compared = {process.name: compared_corners(config, process) for process in process_list}
        run_root = BUILD / "run" / "temperature"
        cells = [cell.name for cell in config.studied(args.every_cell)]
        print(f"temperature: {len(cells)} of {len(config.cells)} cells"
              f"{'' if args.every_cell else ', the study sample'}", flush=True)
        started = time.monotonic()
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            # Each kit file takes seconds to parse, so they are read beside the sessions.
            kit_jobs = {process.name: pool.submit(load_kit,
                                                  config.kit_liberty(kit_corner(process)), cells)
                        for process in process_list if graded_at_100(config, process)}
            order = [cell.name for cell in states.heaviest_first(config.studied(args.every_cell))]
            jobs = {(process.name, cell): pool.submit(simulate_cell, config.path, process.name,
                                                      cell, run_root)
                    for cell in order for process in process_list}
            runs = [jobs[(process.name, cell)].result() for process in process_list
                    for cell in cells]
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
    try:
        trends = {(run.process, run.cell, state.label): trend(state.steps)
                  for run in runs for state in run.states}
    except FitError as error:
        print(f"temperature: FAIL {error}", file=sys.stderr)
        return 1
    # A corner compares the sweeps of the cells of the libraries characterised there.
    agreements = [compare_corner(corner, [run for run in runs if run.process == process.name
                                          and run.cell in names_at(config, corner)])
                  for process in process_list for corner in compared[process.name]]
    unswept = [cell for cell in config.cells if cell.name not in cells]
    kits = [grade_kit(process, [run for run in runs if run.process == process.name],
                      *kits_read[process.name], unswept=[cell.name for cell in unswept])
            for process in process_list if graded_at_100(config, process)]
    write_report(REPORTS / "temperature.md", run_line, config, process_list, runs,
                 trends, agreements, kits, wall, args.every_cell)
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
