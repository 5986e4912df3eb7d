import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .config import ROOT
from .records import BUILD

WRAPPER = ROOT / "yosys" / "iso_wrap.v"
TOP = "iso_wrap"
INSTANCE = re.compile(r"^\s*(\S+)\s+\S+\s*\($", re.M)
# ABC says this of every purely combinational network it is given; it is no fault of the library.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class MappingError(Exception):
    pass


def yosys_script(library, mapped):
    return "\n".join([f"read_verilog {WRAPPER}", f"synth -top {TOP}",
                      f"abc -liberty {library}", "opt_clean",
                      f"write_verilog -noattr {mapped}", ""])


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


def map_library(library, folder):
    """Map the wrapper onto one library and read it back in OpenSTA; returns the cells used."""
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library, mapped = Path(library).resolve(), folder / "mapped.v"
    (folder / "map.ys").write_text(yosys_script(library, mapped))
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
                                     f"link_design {TOP}\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], folder)
    (folder / "sta.out").write_text(output)
    if status != 0 or check_sta(output):
        raise MappingError(f"OpenSTA on the mapped netlist of {library.name}: "
                           f"{'; '.join(check_sta(output)) or f'exit {status}'}")
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip mapcheck")
    parser.parse_args(argv)
    libraries = sorted(BUILD.glob("lib/*/*.lib"))
    if not libraries:
        print("mapcheck: no written library under build/lib; run 'make lib' first", file=sys.stderr)
        return 1
    for library in libraries:
        try:
            used = map_library(library, BUILD / "map" / library.parent.name)
        except (MappingError, OSError, subprocess.TimeoutExpired) as error:
            print(f"mapcheck: FAIL {error}", file=sys.stderr)
            return 1
        print(f"mapcheck: {library.relative_to(ROOT)}: {TOP} mapped onto "
              f"{', '.join(sorted(set(used)))}, read back by OpenSTA without a message")
    return 0


if __name__ == "__main__":
    sys.exit(main())
