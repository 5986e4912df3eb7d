import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from ..config import ROOT
from ..spice import claim

SCRIPT = ROOT / "sta" / "proof.tcl"
BEGIN = re.compile(r"^UTDRIP BEGIN (\S+)$")
END = re.compile(r"^UTDRIP END (\S+)$")


class StaError(Exception):
    pass


def run(liberty, netlist, top, vectors, folder, name):
    """report_power of every instance under every vector: {(vector, instance): W}."""
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    with claim(folder):
        driver = folder / f"{name}.tcl"
        driver.write_text(
            f"set liberty {{{Path(liberty).resolve()}}}\n"
            f"set netlist {{{Path(netlist).resolve()}}}\n"
            f"set top {top}\n"
            f"set vectors {{{Path(vectors).resolve()}}}\n"
            f"source {{{SCRIPT}}}\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", driver.name],
                              cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=600)
        (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StaError(f"sta exited {done.returncode} on {liberty}:\n{done.stderr[-2000:]}")
    if done.stderr.strip():
        raise StaError(f"sta wrote to stderr on {liberty}:\n{done.stderr[-2000:]}")
    return done.stdout


def parse(text, vectors, instances):
    """{(vector, instance): leakage W}; every line must be read and every figure present."""
    found, current, body = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        begin, end = BEGIN.match(line), END.match(line)
        if current is None:
            if begin:
                current, body = begin.group(1), []
            elif line.strip():
                raise StaError(f"line {number} of the OpenSTA output is not read: {line.strip()}")
            continue
        if end:
            if end.group(1) != current:
                raise StaError(f"line {number}: vector {current} closed as {end.group(1)}")
            found.update(power_of(current, "\n".join(body), instances))
            current = None
            continue
        body.append(line)
    if current is not None:
        raise StaError(f"vector {current} is not closed")
    missing = [(vector, instance) for vector in vectors for instance in instances
               if (vector, instance) not in found]
    if missing:
        raise StaError(f"no report_power figure for {', '.join(f'{v} {i}' for v, i in missing)}")
    stray = sorted({vector for vector, _ in found} - set(vectors))
    if stray:
        raise StaError(f"report_power for vectors not asked for: {', '.join(stray)}")
    return found


def power_of(vector, body, instances):
    try:
        rows = json.loads(body)
    except json.JSONDecodeError as error:
        raise StaError(f"vector {vector}: report_power is not read as JSON ({error})") from None
    found = {}
    for row in rows:
        name, value = row.get("name"), row.get("leakage")
        if name not in instances:
            raise StaError(f"vector {vector}: report_power names {name}, not a proof instance")
        if (vector, name) in found:
            raise StaError(f"vector {vector}: {name} is reported twice")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StaError(f"vector {vector}: leakage of {name} reads {value!r}")
        found[(vector, name)] = float(value)
    return found
