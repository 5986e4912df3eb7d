import io
import math
import os
import tempfile
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import MaxNLocator

FIGSIZE = (8.0, 4.5)  # inches
DPI = 90
BIN_DECADES = 0.1
METADATA = {"Software": None}  # keeps the PNG bytes identical from run to run


# GRADED ROWS
def graded(rows, zero=False):
    """The graded rows; zero lets in a total of exactly 0, a state with no DC path."""
    kept = [row for row in rows if row["digit"] is not None]
    if not kept:
        raise ValueError("no graded state, so there is nothing to plot")
    for row in kept:
        for column in ("total_W", "shipped_W"):
            value = row[column]
            if zero and column == "total_W" and value == 0:
                continue
            if value is None or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{row['cell']} {row['state']}: {column} is {value}, not a positive power")
    return kept


# Libraries after the first are drawn hatched, and with their own markers in a P-P plot.
HATCHES = ("", "////", "xx", "..")
MARKERS = (("o", "s"), ("D", "v"), ("P", "^"), ("X", "<"))


def label(row):
    return f"{row['cell'].split('__', 1)[-1]}: {row['state']}"


def library_styles(rows, libraries=None):
    """{library: index} of the libraries of the rows, indexed in configuration order (or order
    of appearance); a row without a library counts as the first."""
    found = list(dict.fromkeys(row.get("library") for row in rows))
    order = list(libraries) if libraries else found
    stray = [library for library in found if library not in order and library is not None]
    if stray:
        raise ValueError(f"rows of libraries {stray} that are not configured")
    if len(order) > len(HATCHES):
        raise ValueError(f"{len(order)} libraries, more than the plots can mark apart")
    return {library: order.index(library) if library in order else 0 for library in found}


def colours(count):
    if count <= 10:
        return [colormaps["tab10"](index) for index in range(count)]
    return [colormaps["turbo"](index / (count - 1)) for index in range(count)]


def log_ratios(rows):
    return [math.log10(row["total_W"] / row["shipped_W"]) for row in graded(rows, zero=True)
            if row["total_W"] != 0]


def pp_points(rows):
    kept = graded(rows, zero=True)
    utdrip = sorted(row["total_W"] for row in kept)
    shipped = sorted(row["shipped_W"] for row in kept)

    # Plotting position rank / (M + 1), the one used for the normal-scaled
    # cumulative probability plots in the matched-pairs thesis (section 3.5).
    scale = len(kept) + 1
    points = []
    for value in sorted(set(utdrip) | set(shipped)):
        below_shipped = sum(other <= value for other in shipped)
        below_utdrip = sum(other <= value for other in utdrip)
        points.append((value, below_shipped / scale, below_utdrip / scale))
    return points


# HISTOGRAM
def histogram_figure(corner, rows, libraries=None):
    # a total of 0 has no log ratio
    kept = [row for row in graded(rows, zero=True) if row["total_W"] != 0]
    ratios = log_ratios(kept)
    palette = colours(len(kept))

    low = math.floor(min(min(ratios), 0.0) / BIN_DECADES) - 1
    high = math.ceil(max(max(ratios), 0.0) / BIN_DECADES) + 1
    edges = np.arange(low, high + 1) * BIN_DECADES

    figure = Figure(figsize=FIGSIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    styles = library_styles(kept, libraries)
    _, _, bars = axes.hist([[ratio] for ratio in ratios], bins=edges, stacked=True,
                           color=palette, label=[label(row) for row in kept], edgecolor="white",
                           linewidth=0.5)
    for row, patches in zip(kept, bars):
        for patch in patches:
            patch.set_hatch(HATCHES[styles[row.get("library")]])
    axes.axvline(0.0, color="black", linestyle="--", linewidth=0.8, label="utdrip = shipped")

    axes.set_xlabel("log10(utdrip / shipped) (decades)")
    axes.set_ylabel("graded states (count)")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"State leakage, utdrip against shipped Liberty, {corner}")
    handles = [Patch(facecolor="white", edgecolor="black", hatch=HATCHES[index],
                     label=f"{library} library") for library, index in styles.items()
               if library is not None]
    handles += axes.get_legend_handles_labels()[0]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="small",
                frameon=False)
    figure.subplots_adjust(left=0.08, right=0.64, bottom=0.12, top=0.91)
    return figure


# P-P PLOT
def pp_figure(corner, rows, libraries=None):
    kept = graded(rows, zero=True)
    points = pp_points(kept)
    at = {value: (shipped, utdrip) for value, shipped, utdrip in points}
    palette = colours(len(kept))

    figure = Figure(figsize=FIGSIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot([0, 1], [0, 1], color="black", linestyle="--", linewidth=0.8)
    axes.plot([shipped for _, shipped, _ in points], [utdrip for _, _, utdrip in points],
              color="grey", linewidth=0.8, zorder=1)
    styles = library_styles(kept, libraries)
    for row, colour in zip(kept, palette):
        measured, shipped = MARKERS[styles[row.get("library")]]
        axes.plot(*at[row["total_W"]], marker=measured, color=colour, linestyle="none", zorder=2)
        axes.plot(*at[row["shipped_W"]], marker=shipped, markerfacecolor="none", color=colour,
                  linestyle="none", zorder=2)

    axes.set_xlim(-0.02, 1.02)
    axes.set_ylim(-0.02, 1.02)
    axes.set_aspect("equal")
    axes.set_xlabel("shipped cumulative probability (rank / (M + 1))")
    axes.set_ylabel("utdrip cumulative probability\n(rank / (M + 1))")
    axes.set_title(f"P-P plot of state leakage, {corner}, M = {len(kept)}")

    # markers first, so that a long list of states can't push them out of the figure
    handles = []
    for library, index in styles.items():
        measured, shipped = MARKERS[index]
        named = f", {library}" if library else ""
        handles += [
            Line2D([], [], marker=measured, color="black", linestyle="none",
                   label=f"at a utdrip total{named}"),
            Line2D([], [], marker=shipped, markerfacecolor="none", color="black",
                   linestyle="none", label=f"at a shipped value{named}")]
    handles += [
        Line2D([], [], color="black", linestyle="--", linewidth=0.8, label="equal distributions")]
    handles += [Patch(color=colour, label=label(row)) for row, colour in zip(kept, palette)]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="small", frameon=False)
    figure.subplots_adjust(left=0.02, right=0.64, bottom=0.12, top=0.91)
    return figure


# OUTPUT
def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata=METADATA)
    return buffer.getvalue()


def replace(path, data):
    # Write beside the target and rename, so that a failure leaves no partial PNG.
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_plots(grade, out_dir, libraries=None):
    out_dir = Path(out_dir)
    images = {
        out_dir / f"hist_{grade.corner}.png": png(histogram_figure(grade.corner, grade.rows,
                                                                   libraries)),
        out_dir / f"pp_{grade.corner}.png": png(pp_figure(grade.corner, grade.rows, libraries))}

    out_dir.mkdir(parents=True, exist_ok=True)
    for path, data in images.items():
        replace(path, data)
    return list(images)


# DEVICE MONITOR
def monitor_figure(corner, devices, sweeps, fits):
    """log10 abs(Is/W) against Vgs at VDD for every device, the fit window drawn bold."""
    palette = colours(len(devices))
    figure = Figure(figsize=(9.0, 5.0), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for device, colour in zip(devices, palette):
        vgs, source = sweeps[(device.name, "high")][:2]
        density = np.log10(np.maximum(np.abs(source), 1e-30) / device.width)
        axes.plot(vgs, density, color=colour, linewidth=0.8, label=device.name)
        first, last = fits[(device.name, "high")].window
        if first is not None:
            inside = (vgs >= first) & (vgs <= last)
            axes.plot(vgs[inside], density[inside], color=colour, linewidth=2.5)
    axes.axhline(-9.0, color="black", linestyle="--", linewidth=0.8, label="1 nA/um")
    axes.set_xlabel("Vgs, mirrored for p-channel (V)")
    axes.set_ylabel("log10 abs(Is / W) (A/um)")
    axes.set_title(f"Device monitor at {corner}, abs(Vds) = VDD, fit window bold")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="x-small", frameon=False)
    figure.subplots_adjust(left=0.08, right=0.70, bottom=0.11, top=0.92)
    return figure


def monitor_plot(path, corner, devices, sweeps, fits):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    replace(path, png(monitor_figure(corner, devices, sweeps, fits)))
    return path


# TEMPERATURE STUDY
PROCESS_STYLES = ("-", "--", ":", "-.")
MARKED_C = (-40, 0, 25, 50, 75, 100, 125, 150, 175)


def inverse_kelvin(celsius):
    return 1000.0 / (np.asarray(celsius, dtype=float) + 273.15)


def temperature_figure(cell, series, trusted_C):
    """series: [(state, process, temperatures in C, W or None at a rejected step)]. log10 P
    against 1000/T, a colour per state and a line style per process; a rejected step leaves a
    gap and a cross on the lower edge."""
    labels = list(dict.fromkeys(item[0] for item in series))
    processes = list(dict.fromkeys(item[1] for item in series))
    palette = colours(len(labels))
    styles = {process: PROCESS_STYLES[number % len(PROCESS_STYLES)]
              for number, process in enumerate(processes)}

    figure = Figure(figsize=(9.0, 5.0), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    everything = [value for item in series for value in item[2]]
    hottest = inverse_kelvin(max(everything + [trusted_C]))
    axes.axvspan(hottest, inverse_kelvin(trusted_C), color="0.92", zorder=0)
    for label, process, celsius, watts in series:
        colour = palette[labels.index(label)]
        x = inverse_kelvin(celsius)
        y = [math.log10(value) if value is not None and value > 0 else math.nan
             for value in watts]
        axes.plot(x, y, color=colour, linestyle=styles[process], linewidth=1.0)
        gaps = [position for position, value in zip(x, watts) if value is None]
        if gaps:
            axes.plot(gaps, [0.02] * len(gaps), transform=axes.get_xaxis_transform(),
                      marker="x", color=colour, linestyle="none")

    axes.set_xlabel("1000 / T (1/K)")
    axes.set_ylabel("log10 leakage power (W)")
    top = axes.twiny()
    top.set_xlim(axes.get_xlim())
    marked = [value for value in MARKED_C if min(everything) <= value <= max(everything)]
    top.set_xticks(inverse_kelvin(marked))
    top.set_xticklabels([f"{value:g}" for value in marked])
    top.set_xlabel("temperature (C)")
    axes.set_title(f"Leakage against temperature, {cell}", pad=32)

    handles = [Patch(color=colour, label=label) for label, colour in zip(labels, palette)]
    handles += [Line2D([], [], color="black", linestyle=styles[process], label=process)
                for process in processes]
    handles += [Line2D([], [], color="black", marker="x", linestyle="none",
                       label="rejected step"),
                Patch(color="0.92", label=f"model extrapolation above {trusted_C:g} C")]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                fontsize="small", frameon=False)
    figure.subplots_adjust(left=0.09, right=0.70, bottom=0.11, top=0.84)
    return figure


def temperature_plot(path, cell, series, trusted_C):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    replace(path, png(temperature_figure(cell, series, trusted_C)))
    return path
