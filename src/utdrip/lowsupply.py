import argparse
import dataclasses
import csv
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import netlist, spice, states
from .config import ROOT, SUPPLY_PINS, ConfigError, load
from .records import BUILD

COLUMNS = (["corner", "cell", "state", "lowlvpwr_V", "status", "reason", "accepted", "total_W"]
           + [f"power_{pin}_W" for pin in SUPPLY_PINS] + ["current_LOWLVPWR_A"])
DIRECTION_COLUMNS = (["corner", "cell", "state", "vpwrin_V", "vpwr_V", "status", "reason",
                      "accepted", "total_W"] + [f"power_{pin}_W" for pin in SUPPLY_PINS]
                     + ["current_VPWRIN_A"])


def shifters(config, every=True):
    """The cells with a LOWLVPWR pin: every one, or those of the study sample."""
    return [cell for cell in config.studied(every) if "LOWLVPWR" in cell.pg_types]


def vpwrin_shifters(config, every=True):
    """The cells with a VPWRIN pin: every one, or those of the study sample."""
    return [cell for cell in config.studied(every) if "VPWRIN" in cell.pg_types]


def plan(config):
    study = config.lowsupply
    if sorted(set(study) - {"directions_V"}) != ["corner", "levels_V"] or not study["levels_V"]:
        raise ConfigError(f"{config.path.name}: [lowsupply] names a corner and its levels_V")
    corner = config.corner(study["corner"])
    levels = [float(level) for level in study["levels_V"]]
    high = [level for level in levels if not 0 < level < corner.vdd]
    if high:
        raise ConfigError(f"LOWLVPWR levels {high} are not between 0 and VPWR ({corner.vdd} V)")
    return corner, levels


def directions(config, corner):
    """(VPWRIN, VPWR) pairs of the VPWRIN study; each has one supply at VDD, the other under it."""
    pairs = [tuple(float(level) for level in pair)
             for pair in config.lowsupply.get("directions_V", [])]
    for pair in pairs:
        if len(pair) != 2 or max(pair) != corner.vdd or not 0 < min(pair) < corner.vdd:
            raise ConfigError(f"[lowsupply] directions_V {list(pair)} must hold VPWRIN and VPWR, "
                              f"one at VDD ({corner.vdd:g} V) and the other under it")
    return pairs


def measure(config_path, corner_name, cell_name, level, run_root, netlists=BUILD / "netlists"):
    """The states of one cell with LOWLVPWR at level volts and every other supply at VDD."""
    config = load(config_path)
    corner, cell, subckt, _ = netlist.prepare(config, corner_name, cell_name, netlists)
    levels = {"LOWLVPWR": level}
    blocks, _ = states.simulate(config_path, corner.name, cell.name,
                                Path(run_root) / f"lowlvpwr_{level:g}", corner.gmin,
                                netlists=netlists, levels=levels)
    return measured_rows(config, corner, cell, subckt, blocks, levels, {"lowlvpwr_V": level},
                         "LOWLVPWR")


def measured_rows(config, corner, cell, subckt, blocks, levels, point, supply):
    """A row per state of one session: the point's levels, the screen's verdict, every rail
    and the current of the supply studied."""
    view = states.Cellview(subckt, cell, corner, states.settings_of(config), levels=levels)
    index = spice.index_blocks(blocks)
    rows = []
    for state in states.enumerate_states(subckt, cell, corner.vdd, levels=levels):
        measured = states.measure_state(index, view, state)
        row = {"corner": corner.name, "cell": cell.name, "state": state.label, **point,
               "status": "pass" if measured.passed else "fail", "reason": measured.reason,
               "accepted": measured.accepted}
        if measured.passed:
            row["total_W"] = measured.total
            row.update({f"power_{pin}_W": value for pin, value in measured.power.items()})
            row[f"current_{supply}_A"] = measured.screened[supply]
        rows.append(row)
    return rows


def measure_direction(config_path, corner_name, cell_name, vpwrin, vpwr, run_root,
                      netlists=BUILD / "netlists"):
    """Every rail of every state with VPWRIN and VPWR (and its well) at the levels given.
    Node 0 goes with VPWR, so that VPB closes its well split without roundoff."""
    config = load(config_path)
    named, cell, subckt, _ = netlist.prepare(config, corner_name, cell_name, netlists)
    corner = dataclasses.replace(named, vdd=vpwr)
    levels = {"VPWRIN": vpwrin}
    blocks, _ = states.simulate(config_path, named.name, cell.name,
                                Path(run_root) / f"vpwrin_{vpwrin:g}_vpwr_{vpwr:g}", named.gmin,
                                netlists=netlists, levels=levels, vpwr=vpwr)
    return measured_rows(config, corner, cell, subckt, blocks, levels,
                         {"vpwrin_V": vpwrin, "vpwr_V": vpwr}, "VPWRIN")


def table_path(corner, build=BUILD, kind=""):
    return Path(build) / "lowsupply" / f"{corner}{kind}.csv"


def read_directions(corner, build=BUILD):
    """(rows, the run that made them) of the VPWRIN study."""
    path = table_path(corner, build, "_vpwrin")
    if not path.is_file() or not path.with_suffix(".json").is_file():
        raise FileNotFoundError(f"{path} or its run record is missing; run 'make lowsupply' first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or sorted(rows[0]) != sorted(DIRECTION_COLUMNS):
        raise ValueError(f"{path} holds no rows or other columns than "
                         f"{', '.join(DIRECTION_COLUMNS)}")
    return rows, json.loads(path.with_suffix(".json").read_text())["run"]


def write_rows(path, rows, columns, run):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.10g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    path.with_suffix(".json").write_text(json.dumps({"run": run}))


def read_table(corner, build=BUILD):
    """(rows, the run that made them)."""
    path = table_path(corner, build)
    if not path.is_file() or not path.with_suffix(".json").is_file():
        raise FileNotFoundError(f"{path} or its run record is missing; run 'make lowsupply' first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or sorted(rows[0]) != sorted(COLUMNS):
        raise ValueError(f"{path} holds no rows or other columns than {', '.join(COLUMNS)}")
    return rows, json.loads(path.with_suffix(".json").read_text())["run"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip lowsupply")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--every-cell", action="store_true",
                        help="measure every cell with a LOWLVPWR pin, not the study sample's")
    args = parser.parse_args(argv)
    config = load(args.config)
    cells = shifters(config, args.every_cell)
    if not cells:
        where = "no cell" if args.every_cell else "no cell of the study sample"
        print(f"lowsupply: {where} has a LOWLVPWR pin", file=sys.stderr)
        return 1
    print(f"lowsupply: {len(cells)} of the {len(shifters(config))} cells with a LOWLVPWR pin"
          f"{'' if args.every_cell else ', those of the study sample'}", flush=True)
    corner, levels = plan(config)
    pairs = directions(config, corner)
    inputs = vpwrin_shifters(config, args.every_cell) if pairs else []
    started = time.monotonic()
    run_root = BUILD / "run" / "lowsupply"
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(measure, config.path, corner.name, cell.name, level, run_root)
                for cell in cells for level in levels]
        turned = [pool.submit(measure_direction, config.path, corner.name, cell.name, vpwrin,
                              vpwr, run_root)
                  for cell in inputs for vpwrin, vpwr in pairs]
        rows = [row for job in jobs for row in job.result()]
        turned_rows = [row for job in turned for row in job.result()]
    run = (" ".join(["utdrip lowsupply"] + list(argv if argv is not None else sys.argv[1:]))
           + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))
    path = table_path(corner.name)
    write_rows(path, rows, COLUMNS, run)
    failed = [f"{row['cell']} {row['state']} at {row['lowlvpwr_V']} V" for row in rows
              if row["status"] != "pass"]
    print(f"lowsupply: {len(rows)} points at {corner.name}, {len(failed)} failed"
          f"{' (' + '; '.join(failed) + ')' if failed else ''}, "
          f"{time.monotonic() - started:.1f} s, {path.relative_to(ROOT)}")
    if inputs:
        path = table_path(corner.name, kind="_vpwrin")
        write_rows(path, turned_rows, DIRECTION_COLUMNS, run)
        failed = [f"{row['cell']} {row['state']} at VPWRIN {row['vpwrin_V']} V, VPWR "
                  f"{row['vpwr_V']} V: {row['reason']}" for row in turned_rows
                  if row["status"] != "pass"]
        print(f"lowsupply: {len(turned_rows)} VPWRIN points of {len(inputs)} cells, "
              f"{len(failed)} off their level{' (' + '; '.join(failed) + ')' if failed else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
