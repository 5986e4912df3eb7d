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


class MissingGate(MappingError):
    """The libraries lack a gate that the wrapper needs."""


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


def cell_functions(libraries):
    """{cell: (input pins, output pin, function)} of the combinational cells with one output;
    a latch, whose function names its state, is no gate."""
    found = {}
    cells = [cell for library in libraries
             for cell in parse_liberty(Path(library).read_text()).get_groups("cell")]
    for cell in cells:
        if cell.get_groups("latch") or cell.get_groups("ff"):
            continue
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


def one_input_kind(inputs, function):
    """"inverter" or "buffer" for a one-input cell that is one, else None."""
    if len(inputs) != 1:
        return None
    table = tuple(evaluate(function, {inputs[0]: level}) for level in (0, 1))
    return {(1, 0): "inverter", (0, 1): "buffer"}.get(table)


def single_input(libraries):
    """The functions of the one-input cells that are an inverter or a buffer."""
    kinds = {one_input_kind(inputs, function)
             for inputs, _, function in cell_functions(libraries).values()}
    return kinds - {None}


def gate_map(libraries):
    """{gate: (cell, first input, second input, output)} for each two-input cell that is one of
    Yosys's gates, pins in either order."""
    found = {}
    for cell, (inputs, output, function) in sorted(cell_functions(libraries).items()):
        if "NOT" not in found and one_input_kind(inputs, function) == "inverter":
            found["NOT"] = (cell, inputs[0], None, output)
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
        if second is None:
            lines += [f"module \\$_{gate}_ (input A, output Y);",
                      f"  {cell} _TECHMAP_REPLACE_ (.{first}(A), .{output}(Y));", "endmodule"]
            continue
        lines += [f"module \\$_{gate}_ (input A, input B, output Y);",
                  f"  {cell} _TECHMAP_REPLACE_ (.{first}(A), .{second}(B), .{output}(Y));",
                  "endmodule"]
    return "\n".join(lines) + "\n"


def abc_route(libraries):
    """ABC's Liberty reader needs an inverter and a buffer among the cells; without both it
    crashes in &nf."""
    return single_input(libraries) == {"inverter", "buffer"}


def yosys_script(libraries, mapped, wrapper, folder=None):
    """ABC onto the libraries read together, or, for a set without an inverter and a buffer,
    ABC onto the Yosys gates that the cells are, each then replaced by its cell."""
    lines = [f"read_verilog {wrapper}"]
    if abc_route(libraries):
        lines += [f"synth -top {top_of(wrapper)}",
                  "abc " + " ".join(f"-liberty {library}" for library in libraries)]
    else:
        gates = gate_map(libraries)
        pairs = two_input(gates)
        if not pairs:
            raise MissingGate(f"no cell of {', '.join(Path(library).name for library in libraries)} "
                              f"is a two-input gate")
        (Path(folder) / "cells.v").write_text(techmap_text(gates))
        # ABC adds the NOT gate to any list by itself, so an inverter cell maps it where the
        # libraries have one.
        lines += [f"synth -top {top_of(wrapper)} -noabc", f"abc -g {','.join(pairs)}"]
        lines += [f"read_liberty -lib {library}" for library in libraries]
        lines += ["techmap -map cells.v"]
    return "\n".join(lines + ["opt_clean", f"write_verilog -noattr {mapped}", ""])


def check_yosys(log):
    """Warnings and errors of a Yosys run, ABC's note on combinational networks aside."""
    return [line.strip() for line in log.splitlines()
            if re.search(r"\b(warning|error)\b", line, re.I) and line.strip() != ABC_NOTE]


def library_cells(libraries):
    return {cell for library in libraries
            for cell in re.findall(r'^\s*cell \("([^"]+)"\)', Path(library).read_text(), re.M)}


def unmapped(netlist):
    """The assignments through a logic operator that ABC left in the mapped netlist: a gate
    with no cell, such as its own NOT in a set without an inverter."""
    return [f"`{line.strip().rstrip(';')}`" for line in Path(netlist).read_text().splitlines()
            if re.match(r"\s*assign\b.*[~&|^]", line)]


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


def map_libraries(libraries, folder, wrapper):
    """Map the wrapper onto the libraries of a corner read together, and read it back in
    OpenSTA; returns the cells used."""
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not on PATH")
    if not libraries:
        raise MappingError("no library to map onto")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = [Path(library).resolve() for library in libraries]
    names = ", ".join(library.name for library in libraries)
    mapped = folder / "mapped.v"
    (folder / "map.ys").write_text(yosys_script(libraries, mapped, wrapper, folder))
    status, log = run(["yosys", "-s", "map.ys"], folder)
    (folder / "yosys.out").write_text(log)
    if status != 0:
        raise MappingError(f"yosys exited {status} on {names}:\n{log[-2000:]}")
    complaints = check_yosys(log)
    if complaints:
        raise MappingError(f"yosys on {names}: {'; '.join(complaints)}")
    left = unmapped(mapped)
    if left:
        raise MissingGate(f"no cell of {names} makes {' or '.join(left)}")
    used = mapped_cells(mapped)
    stray = sorted(set(used) - library_cells(libraries))
    if stray:
        raise MappingError(f"{mapped} uses cells that {names} lack: {', '.join(stray)}")
    reads = "".join(f"read_liberty {library}\n" for library in libraries)
    (folder / "read.tcl").write_text(f"{reads}read_verilog {mapped}\n"
                                     f"link_design {top_of(wrapper)}\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], folder)
    (folder / "sta.out").write_text(output)
    if status != 0 or check_sta(output):
        raise MappingError(f"OpenSTA on the mapped netlist of {names}: "
                           f"{'; '.join(check_sta(output)) or f'exit {status}'}")
    return used


def two_input(gates):
    """The two-input gates of a gate map, ABC's NOT left out."""
    return [gate for gate, (_, _, second, _) in gates.items() if second is not None]


def corner_libraries(config, corner):
    """(libraries, why): every library written at a corner, or its characterisation files
    combined where none is released."""
    released = corner.released_libraries
    if not released:
        return char_library(config, corner), ("the characterisation library, because no "
                                              "library is written here")
    written = [writer.written_path(config, library, corner) for library in released]
    missing = [library for library in written if not library.is_file()]
    if missing:
        raise MappingError(f"{missing[0]} is missing; run 'make lib' first")
    return written, "the libraries written here"


def char_library(config, corner):
    name = writer.char_name(config, corner)
    return [writer.combine_char(config, corner,
                                BUILD / "map" / corner.name / "char" / f"{name}.lib")]


def map_corner(config, corner, wrapper):
    """(libraries, why, cells used): the wrapper mapped onto the libraries written at a corner,
    or onto its characterisation library where those lack a gate the wrapper needs (a library
    of level shifters alone, or one with no inverter)."""
    libraries, why = corner_libraries(config, corner)
    folder = BUILD / "map" / corner.name
    try:
        return libraries, why, map_libraries(libraries, folder, wrapper)
    except MissingGate as lack:
        if not corner.released_libraries:
            raise
        names = ", ".join(Path(library).name for library in libraries)
        libraries = char_library(config, corner)
        why = (f"the characterisation library, because the libraries written here, {names}, "
               f"lack a gate the wrapper needs: {lack}")
        return libraries, why, map_libraries(libraries, folder, wrapper)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip mapcheck")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    config = load(args.config)
    wrapper = ROOT / config.design["wrapper"]
    for corner in config.corners:
        try:
            libraries, why, used = map_corner(config, corner, wrapper)
        except (MappingError, writer.WriterError, OSError, subprocess.TimeoutExpired) as error:
            print(f"mapcheck: FAIL {corner.name}: {error}", file=sys.stderr)
            return 1
        route = "ABC on the libraries" if abc_route(libraries) else "the gate route"
        print(f"mapcheck: {corner.name}: {', '.join(where(library) for library in libraries)} "
              f"({why}): {top_of(wrapper)} mapped onto {', '.join(sorted(set(used)))} by "
              f"{route}, read back by OpenSTA without a message")
    return 0


def where(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


if __name__ == "__main__":
    sys.exit(main())
