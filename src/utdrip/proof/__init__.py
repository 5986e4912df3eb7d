import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import pandas as pd

from .. import netlist, records, spice, states
from ..compare.grade import parse_state
from ..config import REPORTS, ROOT, SUPPLY_PINS, ConfigError, load
from ..liberty import writer
from ..records import BUILD
from . import bounds, design, reference, report, sta, views
from .bounds import Check, allowed


class ProofError(Exception):
    pass


def view_pins(config, corner):
    return [pin for pin in SUPPLY_PINS
            if any(pin in cell.pg_types for cell in config.proved_at(corner))]


def prove(config, corner, folder, workers=2):
    """(totals, views, states under the floor, sources, readings, agreements) of a corner;
    agreements is None but at the reference's alone_corner."""
    chosen = config.design_of(corner)
    netlist_path, vectors_path = ROOT / chosen["netlist"], ROOT / chosen["vectors"]
    left = [cell.name for cell in config.cells_at(corner) if cell not in config.proved_at(corner)]
    if left:
        netlist_path, vectors_path = design.leave_out(netlist_path, vectors_path, left,
                                                      Path(folder) / "design")
    proof_design = design.read_netlist(netlist_path)
    design.check_netlist(proof_design, config, config.proved_at(corner))
    vectors = design.read_vectors(proof_design, config, vectors_path)
    walked = design.cases(proof_design, vectors, config)
    group = reference.members(config, proof_design)
    legal = {member.cell.name: states.enumerate_states(member.subckt, member.cell, corner.vdd)
             for member in group}
    design.check_coverage(walked, {cell: [shown(config.cell(cell), state) for state in found]
                                   for cell, found in legal.items()})
    whens = {cell: [state.when for state in found] for cell, found in legal.items()}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # every cell characterised here, released or not
    char = writer.combine_char(config, corner, folder / "char.lib",
                               library_name=f"utdrip_proof_{corner.name}")
    libraries = {"unsplit": char}
    for pin in view_pins(config, corner):
        path = folder / f"view_{pin}.lib"
        path.write_text(views.build_view(char.read_text(), pin, whens))
        libraries[pin] = path

    names = [instance.name for instance in proof_design.instances]
    released = written_designs(config, corner, netlist_path, vectors_path, proof_design,
                               folder)
    vector_values = {vector: {case.instance.name: case.values for case in walked
                              if case.vector == vector} for vector in vectors}
    # {name: (library, netlist, vectors, instances)}
    runs = {name: (path, netlist_path, vectors_path, names) for name, path in libraries.items()}
    runs |= {f"written_{library}": (found.path, found.netlist, found.vectors, found.instances)
             for library, found in released.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        spice_job = pool.submit(reference_figures, config, corner, group, vector_values,
                                BUILD / "run" / "proof" / corner.name, workers)
        sta_jobs = {name: pool.submit(sta.run, path, net, proof_design.module, vec,
                                      folder / "sta" / name, name)
                    for name, (path, net, vec, _) in runs.items()}
        readings, agreements = spice_job.result()
        figures = {name: sta.parse(job.result(), list(vectors), runs[name][3])
                   for name, job in sta_jobs.items()}

    limits = config.proof
    booked = states_booking(corner)
    totals, checks, below = [], [], []
    for case in walked:
        key = (case.vector, case.instance.name)
        reading = readings[key]
        cell = config.cell(case.instance.cell)
        reason = "" if reading.passed else f"SPICE reference failed: {reading.reason}"
        shares = {pin: figures[pin][key] for pin in view_pins(config, corner)}
        bound = allowed(reading.total if reading.passed else 0.0, limits["instance_pct"],
                        limits["instance_floor_W"])
        read = [("total", sum(shares.values())), (bounds.UNMODIFIED, figures["unsplit"][key])]
        read += [(bounds.WRITTEN, figures[f"written_{library}"][key])
                 for library, found in released.items() if case.instance.name in found.instances]
        totals += [Check(corner.name, case.vector, case.instance.name, case.label, view, value,
                         reading.total, bound, reason, "reference") for view, value in read]
        row = booked.get((cell.name, key_of(case.values)))
        for pin, value in shares.items():
            spice_value = reading.power.get(pin, 0.0) if reading.passed else float("nan")
            checks.append(Check(corner.name, case.vector, case.instance.name, case.label, pin,
                                value, spice_value,
                                allowed(spice_value if reading.passed else 0.0,
                                        limits["view_pct"], limits["view_floor_W"]), reason,
                                "reference"))
            if row is None:
                checks.append(Check(corner.name, case.vector, case.instance.name, case.label,
                                    pin, value, float("nan"), limits["view_floor_W"],
                                    "no passing state in the states table", "states"))
                continue
            share = row["power"].get(pin, 0.0)
            # a share resolved in gmin is held to a floor of its own, the specification's
            # 1 fW staying for a gmin upper bound
            floor = limits["view_floor_W"] if pin in row["unresolved"] else limits["resolved_floor_W"]
            checks.append(Check(corner.name, case.vector, case.instance.name, case.label, pin,
                                value, share, allowed(share, limits["view_pct"], floor), "",
                                "states"))
        if reading.passed and reading.total < limits["instance_floor_W"]:
            below.append((cell.short, case.label, reading.total))
    below = sorted(set(below))
    sources = {name: where(path) for name, path in libraries.items()}
    sources |= {f"written {library}": where(found.path) for library, found in released.items()}
    return totals, checks, below, sources, readings, agreements


@dataclass
class Written:
    path: Path           # the released library as written
    netlist: Path        # the proof netlist less the instances of cells it does not hold
    vectors: Path
    instances: list


def written_designs(config, corner, netlist_path, vectors_path, proof_design, folder,
                    root=BUILD):
    """{library: Written} of each library released at the corner. OpenSTA makes an instance
    of a cell the library does not hold a black box at 0 W, so those instances go."""
    found = {}
    for library in corner.released_libraries:
        path = writer.written_path(config, library, corner, root)
        if not path.is_file():
            raise ProofError(f"{where(path)} is missing; run 'make lib' first")
        cells = {cell.name for cell in config.built(library) if not corner.leaves_out(cell)}
        others = sorted({instance.cell for instance in proof_design.instances} - cells)
        netlist, vectors = netlist_path, vectors_path
        if others:
            netlist, vectors = design.leave_out(netlist_path, vectors_path, others,
                                                Path(folder) / f"written_{library}")
        instances = [instance.name for instance in proof_design.instances
                     if instance.cell in cells]
        if not instances:
            raise ProofError(f"library {library} is released at {corner.name}, but the proof "
                             f"netlist holds none of its cells")
        found[library] = Written(path, netlist, vectors, instances)
    return found


def reference_figures(config, corner, group, vector_values, folder, workers):
    """(readings, agreements): the reference of every cell in one session, and at the
    alone_corner every state again in a session of its own."""
    readings = reference.measure(config, corner, group, vector_values, folder, workers)
    if corner.name != reference.settings_of(config)["alone_corner"]:
        return readings, None
    return readings, reference.alone(config, corner, group, vector_values, folder, readings,
                                     workers)


def shown(cell, state):
    """Inputs and stored outputs of a state, as a vector sets them."""
    return state.values | {pin: state.levels[pin] for pin in cell.stored()}


def key_of(values):
    return tuple(sorted(values.items()))


def states_booking(corner, root=BUILD):
    """{(cell, state): {"power": W per supply pin, "unresolved": pins}} of the passing states."""
    found = {}
    for row in records.read_states(corner.name, root).to_dict("records"):
        if row["status"] != "pass":
            continue
        pins = row["unresolved"] if isinstance(row["unresolved"], str) else ""
        power = {pin: float(row[f"power_{pin}_W"]) for pin in SUPPLY_PINS
                 if not pd.isna(row[f"power_{pin}_W"])}
        found[(row["cell"], key_of(parse_state(row["state"])))] = {
            "power": power, "unresolved": set(pins.split())}
    return found


def where(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip proof")
    parser.add_argument("--config", default=None)
    parser.add_argument("--corner", action="append")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=REPORTS)
    args = parser.parse_args(argv)
    config = load(args.config)
    corners = [config.corner(name) for name in args.corner] if args.corner else config.corners
    run = ("utdrip proof" + "".join(f" --corner {corner.name}" for corner in corners
                                    if args.corner)
           + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))
    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        share = max(1, args.jobs // len(corners))
        jobs = {corner.name: pool.submit(prove, config, corner, BUILD / "proof" / corner.name,
                                         share)
                for corner in corners}
        for corner in corners:
            try:
                totals, checks, below, sources, readings, agreements = \
                    jobs[corner.name].result()
            except (ProofError, ConfigError, design.DesignError, views.ViewError,
                    sta.StaError, spice.SpiceError, netlist.NetlistError, writer.WriterError,
                    reference.ReferenceError, ValueError) as error:
                print(f"proof: {corner.name}: FAIL, {error}", file=sys.stderr)
                failed += 1
                continue
            settings = reference.settings_of(config) | {"gmin": corner.gmin}
            path = report.write(args.out / f"proof_{corner.name}.md", corner.name, run, sources,
                                config.proof, settings, totals, checks, below, readings,
                                corner.extrapolated, config.design_of(corner)["netlist"],
                                config.design_of(corner)["vectors"], corner.left_out,
                                agreements)
            misses = [check for check in totals + checks if not check.passed]
            apart = [found for found in agreements or [] if not found.passed]
            figures = {"corner": corner.name, "checks": len(totals) + len(checks),
                       "misses": len(misses), "run": run,
                       "worst": {name: report.describe(bounds.worst(found))
                                 for name, found in report.kinds(totals, checks).items()
                                 if found}}
            if agreements is not None:
                figures["alone"] = report.alone_summary(agreements)
            summary = BUILD / "proof" / f"{corner.name}.json"
            summary.write_text(json.dumps(figures, indent=1))
            for check in misses:
                print(f"proof: FAIL {corner.name} {report.describe(check)}")
            for found in apart:
                print(f"proof: FAIL {corner.name} {report.describe_agreement(found)}")
            print(f"proof: {corner.name}: {len(totals)} instance checks, {len(checks)} view "
                  f"checks, {len(misses)} missed"
                  + (f", {len(agreements)} readings against the states alone, {len(apart)} "
                     "apart" if agreements is not None else "") + f", {where(path)}")
            failed += bool(misses or apart)
    return 1 if failed else 0
