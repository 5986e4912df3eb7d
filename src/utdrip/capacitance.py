import argparse
import csv
import itertools
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import netlist, spice, states
from .config import load
from .records import BUILD

# EDGE
DELAY = 1e-9
EDGE = 100e-12
WIDTH = 10e-9
PERIOD = 20e-9
START = 0.5e-9
STOP = 6e-9
STEP = 10e-12
TOLERANCES = {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-15}
# The charge of an edge is about 1e-15 C, and gmin current adds at most 1e-20 C over the window
# at 1e-12 S. At the leakage gmin (1e-18 S) the first operating point of isobufsrc_4 and its
# sizes with SLEEP high failed gmin and source stepping at the ff and ss corners at -40 C.
GMIN = 1e-12
COLUMNS = ["corner", "cell", "pin", "rise_pF", "fall_pF", "runs", "status", "reason"]


def plan(subckt, cell, vdd):
    """One rising and one falling edge on each input, in every state of the other inputs."""
    inputs = subckt.inputs(cell.functions)
    runs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            held = dict(zip(others, bits))
            label = " ".join(f"{other}={bit}" for other, bit in held.items()) or "-"
            low, high = states.input_level(0, vdd), states.input_level(1, vdd)
            for edge, (first, second) in (("rise", (low, high)), ("fall", (high, low))):
                levels = [(f"V{other}", states.input_level(bit, vdd), states.input_level(bit, vdd))
                          for other, bit in held.items()]
                levels.append((f"V{pin}", first, second))
                runs.append({"pin": pin, "held": label, "edge": edge,
                             "index": f"{pin}:{label.replace(' ', ',')}", "source": f"V{pin}",
                             "levels": [(name, f"{a:g}", f"{b:g}") for name, a, b in levels]})
    return runs


def build_deck(config, corner, cell, subckt, netlist_path, runs):
    vdd = corner.vdd
    return spice.render(
        "capacitance.sp.j2", cell=cell.name, corner=corner, models=config.deck_models(corner),
        netlist=str(netlist_path), gmin=f"{GMIN:g}",
        sources=[(f"V{pin}", pin, f"{states.source_level(pin, vdd):g}")
                 for pin in states.source_pins(subckt)],
        inputs=[(f"V{pin}", pin) for pin in subckt.inputs(cell.functions)],
        ports=subckt.ports, low=f"{states.input_level(0, vdd):g}", delay=f"{DELAY:g}", edge=f"{EDGE:g}",
        width=f"{WIDTH:g}", period=f"{PERIOD:g}", start=f"{START:g}", stop=f"{STOP:g}",
        step=f"{STEP:g}", runs=runs, **{name: f"{value:g}" for name, value in TOLERANCES.items()})


def charges(blocks, runs):
    """{(pin, held, edge): charge drawn from the input source (C)}; a failed run raises."""
    by_key = spice.index_blocks(blocks)
    found = {}
    for run in runs:
        block = spice.expected_block(by_key, run["index"], run["edge"])
        if not block.converged or "charge" not in block.values:
            raise spice.SpiceError(f"{run['index']} {run['edge']}: "
                                   f"{'; '.join(block.failures) or 'no charge printed'}")
        found[(run["pin"], run["held"], run["edge"])] = -block.values["charge"]
    return found


def capacitances(found, vdd):
    """Rise and fall capacitance (pF) of each pin, each the mean over the held states."""
    result = {}
    for (pin, _, edge), charge in found.items():
        result.setdefault(pin, {}).setdefault(edge, []).append(charge)
    table = {}
    for pin, edges in result.items():
        rise = statistics.fmean(edges["rise"]) / vdd * 1e12
        fall = -statistics.fmean(edges["fall"]) / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise ValueError(f"{pin}: charge over swing gives {rise:.4g} pF rising and "
                             f"{fall:.4g} pF falling")
        table[pin] = {"rise": rise, "fall": fall, "runs": len(edges["rise"]) + len(edges["fall"])}
    return table


def measure(config_path, corner_name, cell_name, run_root, netlists=BUILD / "netlists"):
    config = load(config_path)
    corner, cell, subckt, netlist_path = netlist.prepare(config, corner_name, cell_name, netlists)
    runs = plan(subckt, cell, corner.vdd)
    if not runs:
        return {}, 0.0
    deck = build_deck(config, corner, cell, subckt, netlist_path, runs)
    started = time.monotonic()
    log = spice.run(deck, Path(run_root) / f"{corner.name}__{cell.short}", "capacitance")
    table = capacitances(charges(spice.parse_blocks(log), runs), corner.vdd)
    return table, time.monotonic() - started


def table_path(corner, build=BUILD):
    return Path(build) / "capacitance" / f"{corner}.csv"


def read_table(corner, build=BUILD):
    """{cell: {pin: {"rise": pF, "fall": pF}}} of the cells measured without error."""
    path = table_path(corner, build)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make capacitance' first")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["status"] != "pass":
                continue
            table.setdefault(row["cell"], {})[row["pin"]] = {
                "rise": float(row["rise_pF"]), "fall": float(row["fall_pF"])}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip capacitance")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    config = load(args.config)
    run_root = BUILD / "run" / "capacitance"
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {(corner.name, cell.name): pool.submit(measure, args.config, corner.name,
                                                      cell.name, run_root)
                for cell in states.heaviest_first(config.cells) for corner in config.corners
                if cell in config.cells_at(corner)}
        for corner in config.corners:
            rows = []
            for cell in config.cells_at(corner):
                try:
                    table, seconds = jobs[(corner.name, cell.name)].result()
                except (spice.SpiceError, ValueError) as error:
                    print(f"capacitance: {corner.name} {cell.short}: failed, {error}", flush=True)
                    rows.append({"corner": corner.name, "cell": cell.name, "pin": "",
                                 "status": "fail", "reason": str(error)})
                    continue
                for pin, value in table.items():
                    rows.append({"corner": corner.name, "cell": cell.name, "pin": pin,
                                 "rise_pF": f"{value['rise']:.7g}", "fall_pF": f"{value['fall']:.7g}",
                                 "runs": value["runs"], "status": "pass", "reason": ""})
                print(f"capacitance: {corner.name} {cell.short}: "
                      + ", ".join(f"{pin} {value['rise'] * 1e3:.3f}/{value['fall'] * 1e3:.3f} fF"
                                  for pin, value in table.items()) + f", {seconds:.1f} s", flush=True)
            path = table_path(corner.name)
            path.parent.mkdir(parents=True, exist_ok=True)
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
                writer.writeheader()
                writer.writerows(rows)
    print(f"capacitance: {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
