import argparse
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import models, netlist, spice
from .plots import monitor_plot
from .config import REPORTS, ROOT, TRUSTED_MAX_C, ConfigError, load
from .records import BUILD

# Deep enough for every window at every corner up to 150 C. The deepest window starts at
# -0.775 V (pfet_01v8 W 1 um at ff 150 C and VDD).
START_V = -1.0
STEP_V = 0.005
LOW_VDS = 0.05
REFERENCE_A_UM = 1e-9          # DIBL is read at 1 nA/um
WINDOW_DEC = 2.0               # decades of channel current under the window's top
MIN_POINTS = 12
MIN_R2 = 0.999
MAX_RESIDUAL_DEC = 0.05
GMIN_MOVE = 0.05
DIFFUSION_UM = 0.29            # drawn source and drain length, the kit's schematic default
TWINS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
# The smallest current in any window is 1.1e-23 A (pfet_01v8_hvt W 0.42 um at ss and
# 0.05 V). Every window current reads the same to ten digits at abstol 1e-27.
TOLERANCES = {"reltol": 1e-4, "vntol": 1e-9, "abstol": 1e-24}
BIASES = ("low", "high")
FIGURE_COLUMNS = ["corner", "device", "model", "w_um", "l_um", "origin", "ioff_lin_A_um",
                  "ioff_sat_A_um", "igidl_A_um", "igidl_gmin_bound", "ss_low_mV_dec",
                  "ss_high_mV_dec", "dibl_mV_V", "ion_ioff_dec", "fit_low", "fit_high"]
SWEEP_COLUMNS = ["device", "bias", "vgs_V", "source_A", "drain_A", "bulk_A"]

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
BIN_MODEL = re.compile(r"^\s*\.model\s+\S+\.\d+\s+[np]mos\b", re.I)
BIN_PARAM = re.compile(r"(?<![a-z])(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", re.I)


class MonitorError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    width: float      # um
    length: float     # um
    origin: str       # "cell" or "twin"

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def name(self):
        return f"{self.model.split('__')[-1]}_w{self.width:g}_l{self.length:g}"

    @property
    def geometry(self):
        area = self.width * DIFFUSION_UM
        perimeter = 2 * (self.width + DIFFUSION_UM)
        return (f"w={self.width:g} l={self.length:g} ad={area:.6g} as={area:.6g} "
                f"pd={perimeter:.6g} ps={perimeter:.6g}")


# DEVICES
def model_bins(library, section):
    """{model: [(lmin, lmax, wmin, wmax) in m]} of every binned subcircuit the section loads."""
    bins = {}
    for path in models.walk(models.section_files(library, section)):
        owner, current = None, None
        for line in path.read_text(errors="replace").splitlines():
            if SUBCKT.match(line):
                owner, current = SUBCKT.match(line).group(1).lower(), None
            elif ENDS.match(line):
                owner, current = None, None
            elif owner and BIN_MODEL.match(line):
                current = {}
                bins.setdefault(owner, []).append(current)
            elif current is not None and line.lstrip().startswith("+"):
                current.update({key.lower(): float(value) for key, value in BIN_PARAM.findall(line)})
    return {model: [(b["lmin"], b["lmax"], b["wmin"], b["wmax"]) for b in found
                    if {"lmin", "lmax", "wmin", "wmax"} <= set(b)]
            for model, found in bins.items()}


def has_bin(bins, device):
    width, length = device.width * 1e-6, device.length * 1e-6
    slack = 1e-6
    return any(lmin * (1 - slack) <= length <= lmax * (1 + slack)
               and wmin * (1 - slack) <= width <= wmax * (1 + slack)
               for lmin, lmax, wmin, wmax in bins.get(device.model, []))


def device_list(config, bins, netlists=BUILD / "netlists"):
    """(devices, [(twin, reason) left out]); a cell's device with no bin fails."""
    found = {}
    for cell in config.cells:
        path = Path(netlists) / f"{cell.name}.spice"
        if not path.is_file():
            raise MonitorError(f"{path} is missing; run 'make netlists' first")
        for item in netlist.parse(path, cell.name).devices:
            device = Device(item.model, item.width, item.length, "cell")
            found.setdefault((device.model, device.width, device.length), device)
    for device in found.values():
        if not has_bin(bins, device):
            raise MonitorError(f"{device.name} ({device.model} W {device.width:g} um "
                               f"L {device.length:g} um) has no size bin in the models")
    sizes = {polarity: sorted({(d.width, d.length) for d in found.values() if d.polarity == polarity})
             for polarity in TWINS}
    left_out = []
    for polarity, model in TWINS.items():
        for width, length in sizes[polarity]:
            if (model, width, length) in found:
                continue
            twin = Device(model, width, length, "twin")
            if has_bin(bins, twin):
                found[(model, width, length)] = twin
            else:
                left_out.append((twin, f"{model} has no size bin at W {width:g} um"))
    devices = sorted(found.values(), key=lambda device: (device.model, device.width, device.length))
    return devices, left_out


# SWEEPS
def points(vdd):
    return int(round((vdd - START_V) / STEP_V)) + 1


def build_deck(config, corner, devices, gmin):
    return spice.render(
        "monitor.sp.j2", corner=corner, gmin=f"{gmin:g}", models=config.models,
        devices=devices, start=f"{START_V:g}", stop=f"{corner.vdd:g}", step=f"{STEP_V:g}",
        low=f"{LOW_VDS:g}", biases=[{"name": "low", "vds": f"{LOW_VDS:g}"},
                                    {"name": "high", "vds": f"{corner.vdd:g}"}],
        **{name: f"{value:g}" for name, value in TOLERANCES.items()})


def read_wrdata(path, devices, expected):
    """{device name: (vgs, source, drain, bulk)} from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MonitorError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MonitorError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != 1 + 3 * len(devices):
        raise MonitorError(f"{path}: {len(header)} columns for {len(devices)} devices")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MonitorError(f"{path}: unreadable value ({error})") from None
    if table.shape != (expected, len(header)) or not np.all(np.isfinite(table)):
        raise MonitorError(f"{path}: {table.shape[0]} points, {expected} expected")
    return {device.name: (table[:, 0], table[:, 1 + 3 * number], table[:, 2 + 3 * number],
                          table[:, 3 + 3 * number])
            for number, device in enumerate(devices)}


def sweep_corner(config_path, corner_name, devices, run_root):
    """Both sweeps of every device in one session; (rows for the sweep file, seconds)."""
    config = load(config_path)
    corner = config.corner(corner_name)
    folder = Path(run_root) / corner.name
    started = time.monotonic()
    blocks = spice.parse_blocks(spice.run(build_deck(config, corner, devices, corner.gmin),
                                          folder, "monitor"))
    index = spice.index_blocks(blocks)
    rows = []
    for bias in BIASES:
        block = spice.expected_block(index, bias, "sweep")
        if not block.converged:
            raise MonitorError(f"{corner.name} {bias} sweep: {'; '.join(block.failures)}")
        for name, columns in read_wrdata(folder / f"{bias}.txt", devices, points(corner.vdd)).items():
            for vgs, source, drain, bulk in zip(*columns):
                rows.append({"device": name, "bias": bias, "vgs_V": vgs, "source_A": source,
                             "drain_A": drain, "bulk_A": bulk})
    return rows, time.monotonic() - started


def read_sweeps(path):
    """{(device, bias): (vgs, source, drain, bulk)} of a sweep file; a garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise MonitorError(f"{path} is missing; run 'make monitor' first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != SWEEP_COLUMNS:
            raise MonitorError(f"{path}: columns {reader.fieldnames}, not {SWEEP_COLUMNS}")
        for number, row in enumerate(reader, 2):
            try:
                values = [float(row[key]) for key in SWEEP_COLUMNS[2:]]
            except (TypeError, ValueError):
                raise MonitorError(f"{path}:{number}: unreadable values") from None
            if not all(math.isfinite(value) for value in values) or row["bias"] not in BIASES:
                raise MonitorError(f"{path}:{number}: not a sweep point")
            found.setdefault((row["device"], row["bias"]), []).append(values)
    if not found:
        raise MonitorError(f"{path} holds no sweep")
    sweeps = {key: tuple(np.array(column) for column in zip(*values)) for key, values in found.items()}
    for (device, bias), (vgs, *_) in sweeps.items():
        if not np.all(np.diff(vgs) > 0):
            raise MonitorError(f"{path}: the {bias} sweep of {device} does not rise in Vgs")
    return sweeps


# FIT
@dataclass
class Fit:
    passed: bool
    reason: str
    points: int
    r2: float
    residual_dec: float
    ss_mV_dec: float
    window: tuple      # (first Vgs, last Vgs)


def window(vgs, current, width):
    """(first, last) index of the subthreshold window; first > last when it holds no point.

    The window's top is the lower of Ioff and the reference density. From Vgs = 0 the
    search steps down to the last point at or under the top, then takes every point down
    to two decades under it."""
    size = np.abs(current)
    top = min(abs(at(vgs, current, 0.0)), REFERENCE_A_UM * width)
    if not top > 0:
        raise MonitorError("the sweep carries no channel current at Vgs 0 V")
    bottom = top / 10 ** WINDOW_DEC
    last = int(np.argmin(np.abs(vgs)))
    while last >= 0 and size[last] > top:
        last -= 1
    first = last + 1
    while first > 0 and bottom <= size[first - 1] <= top:
        first -= 1
    return first, last


def fit(vgs, current, width):
    """The straight fit of log10 abs(current) over the window of one sweep."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if (vgs.ndim != 1 or vgs.shape != current.shape or not width > 0
            or not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(current))
            or not np.all(np.diff(vgs) > 0)):
        raise MonitorError("the sweep is not a rising Vgs with one finite current per point")
    first, last = window(vgs, current, width)
    reasons = []
    if first == 0 or last < 0:
        reasons.append(f"the window meets the start of the sweep at {vgs[0]:g} V")
    x, y = vgs[first:last + 1], np.log10(np.abs(current[first:last + 1]))
    count = len(x)
    span = (float(x[0]), float(x[-1])) if count else (None, None)
    if count < 2:
        reasons.append(judge(count, 0.0, math.inf))
        return Fit(False, "; ".join(reasons), count, 0.0, math.inf, math.nan, span)
    slope, offset = np.polyfit(x, y, 1)
    residuals = y - (slope * x + offset)
    total = np.sum((y - np.mean(y)) ** 2)
    r2 = 1 - np.sum(residuals ** 2) / total if total > 0 else 0.0
    worst = float(np.max(np.abs(residuals)))
    if judge(count, r2, worst):
        reasons.append(judge(count, r2, worst))
    return Fit(not reasons, "; ".join(reasons), count, float(r2), worst,
               float(1000.0 / slope) if slope else math.nan, span)


def judge(count, r2, worst):
    """Why a window does not fit, or ''."""
    reasons = []
    if count < MIN_POINTS:
        reasons.append(f"{count} points in the window, {MIN_POINTS} needed")
    if r2 < MIN_R2:
        reasons.append(f"R2 {r2:.5f} under {MIN_R2}")
    if worst > MAX_RESIDUAL_DEC:
        reasons.append(f"residual {worst:.3f} decade over {MAX_RESIDUAL_DEC}")
    return "; ".join(reasons)


def crossing(vgs, current, width, level=REFERENCE_A_UM):
    """Vgs at which abs(I)/W first reaches level, log-interpolated; a sweep short of it fails."""
    density = np.abs(current) / width
    above = np.nonzero(density >= level)[0]
    if len(above) == 0:
        raise MonitorError(f"the sweep never reaches {level:g} A/um")
    index = above[0]
    if index == 0:
        raise MonitorError(f"the sweep starts above {level:g} A/um")
    low, high = np.log10(density[index - 1]), np.log10(density[index])
    share = (np.log10(level) - low) / (high - low)
    return float(vgs[index - 1] + share * (vgs[index] - vgs[index - 1]))


def at(vgs, values, target):
    index = int(np.argmin(np.abs(vgs - target)))
    if abs(vgs[index] - target) > STEP_V / 2:
        raise MonitorError(f"the sweep holds no point at Vgs {target:g} V")
    return float(values[index])


def figures(device, sweeps, vdd, gmin):
    """The monitor figures of one device and its two fits."""
    width = device.width
    missing = [bias for bias in BIASES if (device.name, bias) not in sweeps]
    if missing:
        raise MonitorError(f"{device.name}: no {' or '.join(missing)} sweep in the sweep file")
    low, high = sweeps[(device.name, "low")], sweeps[(device.name, "high")]
    fits = {"low": fit(low[0], low[1], width), "high": fit(high[0], high[1], width)}
    ioff_sat = abs(at(high[0], high[1], 0.0))
    bulk = abs(at(high[0], high[3], 0.0))
    vlow = crossing(low[0], low[1], width)
    vhigh = crossing(high[0], high[1], width)
    ion = abs(at(high[0], high[1], vdd))
    return {
        "ioff_lin_A_um": abs(at(low[0], low[1], 0.0)) / width,
        "ioff_sat_A_um": ioff_sat / width,
        "igidl_A_um": bulk / width,
        # gmin across the drain junction carries exactly gmin x Vdb, so a tenfold lower gmin
        # takes 0.9 of it off the bulk current; the source terminal carries none.
        "igidl_gmin_bound": 0.9 * gmin * vdd > GMIN_MOVE * bulk,
        "ss_low_mV_dec": fits["low"].ss_mV_dec,
        "ss_high_mV_dec": fits["high"].ss_mV_dec,
        "dibl_mV_V": 1000.0 * (vlow - vhigh) / (vdd - LOW_VDS),
        "ion_ioff_dec": math.log10(ion / ioff_sat),
    }, fits


# GATE
def listed_misses(pending=ROOT / "signoff" / "pending"):
    """{(device, corner, bias)} that stand in signoff/pending as sweeps that do not fit."""
    found = set()
    for line in Path(pending).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("utdrip:monitor:"):
            device, corner, bias = key.split(":", 2)[2].split("/")
            found.add((device, corner, bias))
    return found


def gate(fits, listed):
    """Failures: sweeps that do not fit and are not listed, and listed ones that now fit."""
    failures = []
    for (corner, device, bias), result in sorted(fits.items()):
        key = (device, corner, bias)
        if not result.passed and key not in listed:
            failures.append(f"{device} at {corner}, {bias} drain bias: {result.reason}")
        if result.passed and key in listed:
            failures.append(f"{device} at {corner}, {bias} drain bias fits now; remove "
                            f"utdrip:monitor:{device}/{corner}/{bias} from signoff/pending")
    return failures


# REPORT
def write_report(path, corner, rows, fits, left_out, run, extrapolated=False):
    title = f"# Device monitor at {corner}" + (", model extrapolation" if extrapolated else "")
    lines = [title, "", f"Run: `{run}`", ""]
    if extrapolated:
        lines += [f"The models are used here past {TRUSTED_MAX_C:g} C, the highest temperature "
                  "they are trusted at, so every figure of this corner is a model "
                  "extrapolation.", ""]
    lines += [
             "Every (model, W, L) of the six cells, and nfet_01v8 and pfet_01v8 at the sizes "
             "of their own polarity, swept in one session that loads the whole combined "
             f"library. The gate runs from {START_V:g} V to VDD in {STEP_V * 1000:g} mV steps, "
             "mirrored for the p-channel devices, so a window given as a Vgs span is that of "
             "the n-channel gate. Currents are read at the source terminal, where no junction "
             "carries gmin current, and SS is fitted on that channel current. The subthreshold "
             f"window holds the {WINDOW_DEC:g} decades of channel current that end at the lower "
             f"of Ioff at the sweep's drain bias and {REFERENCE_A_UM * 1e9:g} nA/um times W. "
             f"A fit needs {MIN_POINTS} points, R2 of {MIN_R2}, no residual above "
             f"{MAX_RESIDUAL_DEC} decade and a window that does not meet the start of the "
             "sweep.", "",
             "| device | origin | Ioff 0.05 V (A/um) | Ioff VDD (A/um) | GIDL (A/um) "
             "| SS 0.05 V (mV/dec) | SS VDD (mV/dec) | DIBL (mV/V) | Ion/Ioff (dec) "
             "| fit 0.05 V | fit VDD |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    for row in rows:
        gidl = f"{row['igidl_A_um']:.3g}" + (" (gmin upper bound)" if row["igidl_gmin_bound"] else "")
        lines.append(f"| {row['device']} | {row['origin']} | {row['ioff_lin_A_um']:.3g} "
                     f"| {row['ioff_sat_A_um']:.3g} | {gidl} | {row['ss_low_mV_dec']:.1f} "
                     f"| {row['ss_high_mV_dec']:.1f} | {row['dibl_mV_V']:.1f} "
                     f"| {row['ion_ioff_dec']:.2f} | {row['fit_low']} | {row['fit_high']} |")
    lines += ["", "## Fits", "",
              "| device | drain bias | points | R2 | worst residual (dec) | window (V) | verdict |",
              "| --- | --- | ---: | ---: | ---: | --- | --- |"]
    for (name, bias), result in sorted(fits.items()):
        first, last = result.window
        span = "" if first is None else f"{first:.3f} to {last:.3f}"
        lines.append(f"| {name} | {bias} | {result.points} | {result.r2:.5f} "
                     f"| {result.residual_dec:.3g} | {span} "
                     f"| {'fits' if result.passed else 'does not fit: ' + result.reason} |")
    lines += ["", "## Left out", ""]
    lines += [f"- {twin.name}: {reason}" for twin, reason in left_out] or ["- none"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def fit_text(result):
    return f"{result.points} pts, R2 {result.r2:.5f}" if result.passed else f"no fit: {result.reason}"


def read_figures(corner, build=BUILD):
    """{(model, W, L): figure row} of one corner."""
    path = Path(build) / "monitor" / f"{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make monitor' first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != FIGURE_COLUMNS:
        raise ValueError(f"{path} holds no rows or other columns than {FIGURE_COLUMNS}")
    return {(row["model"], float(row["w_um"]), float(row["l_um"])): row for row in rows}


# COMMAND LINE
def bare_load(config_path, corner_name, folder):
    """One op on one device with the whole library: the floor of a monitor session."""
    config = load(config_path)
    corner = config.corner(corner_name)
    device = Device(TWINS["n"], 0.42, 0.15, "twin")
    started = time.monotonic()
    spice.run(build_deck(config, corner, [device], corner.gmin).split(".control")[0]
              + ".control\nop\n.endc\n.end\n", folder, "bare")
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utdrip monitor")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--budget", action="store_true",
                        help="also time three bare whole-library loads beside the sessions")
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    run = ("utdrip monitor" + (" --budget" if args.budget else "")
           + datetime.now(timezone.utc).strftime(", %Y-%m-%d %H:%M UTC"))
    try:
        config = load(args.config)
        bins = model_bins(config.models, config.corners[0].models)
        devices, left_out = device_list(config, bins)
        run_root = BUILD / "run" / "monitor"
        started = time.monotonic()
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {corner.name: pool.submit(sweep_corner, config.path, corner.name, devices,
                                             run_root) for corner in config.corners}
            results = {name: job.result() for name, job in jobs.items()}
        wall = time.monotonic() - started
        all_fits, failed = {}, []
        for corner in config.corners:
            rows, seconds = results[corner.name]
            sweep_path = BUILD / "monitor" / f"sweeps_{corner.name}.csv"
            sweep_path.parent.mkdir(parents=True, exist_ok=True)
            with open(sweep_path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=SWEEP_COLUMNS)
                writer.writeheader()
                writer.writerows({key: f"{value:.10g}" if isinstance(value, float) else value
                                  for key, value in row.items()} for row in rows)
            sweeps = read_sweeps(sweep_path)
            figure_rows, fits = [], {}
            for device in devices:
                values, found = figures(device, sweeps, corner.vdd, corner.gmin)
                fits.update({(device.name, bias): result for bias, result in found.items()})
                all_fits.update({(corner.name, device.name, bias): result
                                 for bias, result in found.items()})
                figure_rows.append({"corner": corner.name, "device": device.name,
                                    "model": device.model, "w_um": device.width,
                                    "l_um": device.length, "origin": device.origin, **values,
                                    "fit_low": fit_text(found["low"]),
                                    "fit_high": fit_text(found["high"])})
            with open(BUILD / "monitor" / f"{corner.name}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=FIGURE_COLUMNS)
                writer.writeheader()
                writer.writerows({key: f"{value:.6g}" if isinstance(value, float) else value
                                  for key, value in row.items()} for row in figure_rows)
            write_report(REPORTS / f"monitor_{corner.name}.md", corner.name,
                         figure_rows, fits, left_out, run, corner.extrapolated)
            monitor_plot(REPORTS / "plots" / f"monitor_{corner.name}.png", corner.name,
                         devices, sweeps, fits)
            print(f"monitor: {corner.name}: {len(devices)} devices, session {seconds:.1f} s",
                  flush=True)
        failed = gate(all_fits, listed_misses())
        print(f"monitor: {wall:.1f} s wall for {len(config.corners)} sessions")
        if args.budget:
            started = time.monotonic()
            with ProcessPoolExecutor(max_workers=args.jobs) as pool:
                bare = [pool.submit(bare_load, config.path, corner.name,
                                    run_root / f"bare_{corner.name}") for corner in config.corners]
                seconds = [job.result() for job in bare]
            print(f"monitor: {len(seconds)} bare whole-library loads "
                  f"{', '.join(f'{value:.1f}' for value in seconds)} s, "
                  f"{time.monotonic() - started:.1f} s wall")
    except (MonitorError, ConfigError, spice.SpiceError, netlist.NetlistError,
            models.ModelError) as error:
        print(f"monitor: FAIL {error}", file=sys.stderr)
        return 1
    for failure in failed:
        print(f"monitor: FAIL {failure}")
    for twin, reason in left_out:
        print(f"monitor: left out {twin.name}: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
