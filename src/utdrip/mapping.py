import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .config import ROOT, load
from .liberty import writer
from .liberty.kit import text
from .liberty.when import evaluate
from .records import BUILD

MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
INSTANCE = re.compile(r"^\s*(\S+)\s+\S+\s*\($", re.M)
# ABC says this of every purely combinational network it is given; it is no fault of the library.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class MappingError(Exception):
    pass


def top_of(wrapper):
    found = MODULE.findall(Path(wrapper).read_text())
    if len(found) != 1:
        raise MappingError(f"{wrapper} must hold one module, not {len(found)}")
    return found[0]


# Yosys's two-input gates and their functions; ABC maps onto a gate list as well as a library.
GATES = {"AND": lambda a, b: a & b, "NAND": lambda a, b: 1 - (a & b),
         "OR": lambda a, b: a | b, "NOR": lambda a, b: 1 - (a | b),
         "XOR": lambda a, b: a ^ b, "XNOR": lambda a, b: 1 - (a ^ b),
         "ANDNOT": lambda a, b: a & (1 - b), "ORNOT": lambda a, b: a | (1 - b)}
MIN_ABC_CLASSES = 3      # ABC refuses a library of fewer cell classes


def cell_functions(library):
    """{cell: (input pins, output pin, function)} of the cells with one output."""
    found = {}
    for cell in parse_liberty(Path(library).read_text()).get_groups("cell"):
        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            direction = text(pin["direction"])
            if direction == "input":
                inputs.append(text(pin.args[0]))
            elif direction == "output" and pin["function"] is not None:
                outputs.append((text(pin.args[0]), text(pin["function"])))
        if len(outputs) == 1:
            found[text(cell.args[0])] = (inputs, *outputs[0])
    return found


def gate_map(library):
    """{gate: (cell, first input, second input, output)} for each two-input cell that is one of
    Yosys's gates, pins in either order."""
    found = {}
    for cell, (inputs, output, function) in sorted(cell_functions(library).items()):
        if len(inputs) != 2:
            continue
        for first, second in (inputs, inputs[::-1]):
            for gate, rule in GATES.items():
                if gate not in found and all(
                        evaluate(function, {first: a, second: b}) == rule(a, b)
                        for a in (0, 1) for b in (0, 1)):
                    found[gate] = (cell, first, second, output)
    return found


def techmap_text(gates):
    lines = []
    for gate, (cell, first, second, output) in gates.items():
        lines += [f"module \\$_{gate}_ (input A, input B, output Y);",
                  f"  {cell} _TECHMAP_REPLACE_ (.{first}(A), .{second}(B), .{output}(Y));",
                  "endmodule"]
    return "\n".join(lines) + "\n"


def yosys_script(library, mapped, wrapper, folder=None):
    """ABC onto the library, or, for a library too small for ABC, ABC onto the Yosys gates
    that the library's cells are, each then replaced by its cell."""
    lines = [f"read_verilog {wrapper}"]
    if len(library_cells(library)) >= MIN_ABC_CLASSES:
        lines += [f"synth -top {top_of(wrapper)}", f"abc -liberty {library}"]
    else:
        gates = gate_map(library)
        if not gates:
            raise MappingError(f"no cell of {Path(library).name} is a two-input gate")
        (Path(folder) / "cells.v").write_text(techmap_text(gates))
        lines += [f"synth -top {top_of(wrapper)} -noabc", f"abc -g {','.join(gates)}",
                  f"read_liberty -lib {library}", "techmap -map cells.v"]
    return "\n".join(lines + ["opt_clean", f"write_verilog -noattr {mapped}", ""])


def check_yosys(log):
    """Warnings and errors of a Yosys run, ABC's note on combinational networks aside."""
    return [line.strip() for line in log.splitlines()
            if re.search(r"\b(warning|error)\b", line, re.I) and line.strip() != ABC_NOTE]


def library_cells(library):
    return set(re.findall(r'^\s*cell \("([^"]+)"\)', Path(library).read_text(), re.M))


def mapped_cells(netlist):
    cells = [name for name in INSTANCE.findall(Path(netlist).read_text()) if name != "module"]
    if not cells:
        raise MappingError(f"{netlist} instantiates no cell")
    return cells


def check_sta(output):
    """Every line OpenSTA printed while reading the library and linking the mapped netlist."""
    return [line.strip() for line in output.splitlines() if line.strip()]


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    return done.returncode, done.stdout + done.stderr


def map_library(library, folder, wrapper):
    """Map the wrapper onto one library and read it back in OpenSTA; returns the cells used."""
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library, mapped = Path(library).resolve(), folder / "mapped.v"
    (folder / "map.ys").write_text(yosys_script(library, mapped, wrapper, folder))
    status, log = run(["yosys", "-s", "map.ys"], folder)
    (folder / "yosys.out").write_text(log)
    if status != 0:
        raise MappingError(f"yosys exited {status} on {library.name}:\n{log[-2000:]}")
    complaints = check_yosys(log)
    if complaints:
        raise MappingError(f"yosys on {library.name}: {'; '.join(complaints)}")
    used = mapped_cells(mapped)
    stray = sorted(set(used) - library_cells(library))
    if stray:
        raise MappingError(f"{mapped} uses cells that {library.name} lacks: {', '.join(stray)}")
    (folder / "read.tcl").write_text(f"read_liberty {library}\nread_verilog {mapped}\n"
                                     f"link_design {top_of(wrapper)}\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], folder)
    (folder / "sta.out").write_text(output)
    if status != 0 or check_sta(output):
        raise MappingError(f"OpenSTA on the mapped netlist of {library.name}: "
                           f"{'; '.join(check_sta(output)) or f'exit {status}'}")
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip mapcheck")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    config = load(args.config)
    wrapper = ROOT / config.design["wrapper"]
    libraries = []
    # a corner that is left out is mapped on its characterisation files, combined
    try:
        for corner in config.corners:
            name = writer.written_name(config, corner.name)
            if corner.released:
                libraries.append((corner, BUILD / "lib" / corner.name / f"{name}.lib"))
            else:
                libraries.append((corner, writer.combine(
                    config, corner, BUILD / "char" / corner.name,
                    BUILD / "map" / corner.name / "char" / f"{name}.lib",
                    [cell.name for cell in config.cells], name)))
    except writer.WriterError as error:
        print(f"mapcheck: FAIL {error}", file=sys.stderr)
        return 1
    for corner, library in libraries:
        if not library.is_file():
            print(f"mapcheck: FAIL {library} is missing; run 'make lib' first", file=sys.stderr)
            return 1
        try:
            used = map_library(library, BUILD / "map" / corner.name, wrapper)
        except (MappingError, OSError, subprocess.TimeoutExpired) as error:
            print(f"mapcheck: FAIL {error}", file=sys.stderr)
            return 1
        print(f"mapcheck: {library.relative_to(ROOT)}: {top_of(wrapper)} mapped onto "
              f"{', '.join(sorted(set(used)))}, read back by OpenSTA without a message")
    return 0


if __name__ == "__main__":
    sys.exit(main())
