from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from ..config import REPORTS
from ..gates import GateError, read_summary
from ..plots import png, replace
from .report import where

PROCESS_MARKERS = {"tt": "o", "ss": "v", "ff": "^", "sf": "s", "fs": "D"}


class CornersError(ValueError):
    pass


def read_summaries(config, build):
    """{corner: its compare summary} of every configured corner; a missing or garbled one fails."""
    found = {}
    for corner in config.corners:
        try:
            summary = read_summary(corner.name, build)
        except GateError as error:
            raise CornersError(str(error)) from None
        path = Path(build) / "compare" / f"{corner.name}.json"
        if "run" not in summary:
            raise CornersError(f"{path} has no run")
        if summary["shipped"] and sorted(summary["libraries"]) != sorted(corner.release):
            raise CornersError(f"{path} grades libraries {sorted(summary['libraries'])}, the "
                               f"corner characterises {sorted(corner.release)}")
        found[corner.name] = summary
    return found


def rows(config, summaries):
    """One row per corner and library characterised there, in configuration order."""
    found = []
    for corner in config.corners:
        summary = summaries[corner.name]
        for library in corner.release:
            graded = summary["libraries"].get(library, {})
            found.append({
                "corner": corner.name, "process": corner.models, "temp": corner.temp,
                "vdd": corner.vdd, "library": library, "shipped": summary["shipped"],
                "median_pct": graded.get("median_pct"), "graded": graded.get("graded", 0),
                "released": corner.released(library), "reason": corner.release[library].reason,
                "extrapolated": corner.extrapolated, "run": summary["run"]})
    return found


def extremes(found, library):
    """(least, greatest) row of a library's kit median over the corners that have one."""
    measured = [row for row in found if row["library"] == library
                and row["median_pct"] is not None]
    if not measured:
        return None, None
    least = min(measured, key=lambda row: row["median_pct"])
    greatest = max(measured, key=lambda row: row["median_pct"])
    return least, greatest


def decision(row):
    if row["released"]:
        return "released" + (", model extrapolation" if row["extrapolated"] else "")
    return f"left out, {row['reason']}"


def write_table(path, config, found, limit, plot):
    lines = ["# Kit median per corner", "",
             "Each corner grades both libraries against its own shipped table, and each is "
             f"released where its kit median, the median of abs(e) over its graded cell-states, "
             f"is at most {limit:g}%. The decision is committed in utdrip.toml and held to the "
             "measured median by `make gates`. A corner past 125 C has no shipped table and is "
             "released on our own figures, as a model extrapolation.", "",
             "| corner | process | temperature (C) | VDD (V) | library | graded states "
             "| kit median | decision | run |",
             "| --- | --- | ---: | ---: | --- | ---: | ---: | --- | --- |"]
    for row in found:
        median = ("none, no shipped table" if not row["shipped"] else
                  "none" if row["median_pct"] is None else f"{row['median_pct']:.1f}%")
        lines.append(f"| {row['corner']} | {row['process']} | {row['temp']:g} | {row['vdd']:.2f} "
                     f"| {row['library']} | {row['graded']} | {median} | {decision(row)} "
                     f"| `{row['run']}` |")
    lines.append("")
    for library in config.libraries:
        least, greatest = extremes(found, library)
        if least is None:
            continue
        released = [row["corner"] for row in found if row["library"] == library
                    and row["released"] and row["shipped"]]
        lines.append(f"- {library}: kit median from {least['median_pct']:.1f}% at "
                     f"{least['corner']} to {greatest['median_pct']:.1f}% at "
                     f"{greatest['corner']}; released at "
                     f"{', '.join(released) if released else 'no shipped corner'}.")
    lines += ["", f"![Kit median against temperature and supply]({plot})", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return path


def figure_of(config, found, limit):
    libraries = [library for library in config.libraries
                 if any(row["library"] == library and row["median_pct"] is not None
                        for row in found)]
    if not libraries:
        raise CornersError("no library has a kit median at any corner, so there is nothing "
                           "to plot")
    height = 3.2 * len(libraries) + 0.7
    figure = Figure(figsize=(8.0, height))
    for number, library in enumerate(libraries):
        measured = [row for row in found if row["library"] == library
                    and row["median_pct"] is not None]
        for column, (key, label) in enumerate((("temp", "temperature (C)"),
                                                ("vdd", "VDD (V)"))):
            axes = figure.add_subplot(len(libraries), 2, 2 * number + column + 1)
            for row in measured:
                filled = "black" if row["released"] else "white"
                axes.plot(row[key], row["median_pct"], PROCESS_MARKERS[row["process"]],
                          markerfacecolor=filled, markeredgecolor="black", markersize=7)
            axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
            axes.set_xlabel(label)
            axes.set_ylabel("kit median (%)")
            axes.set_title(f"{library} library", fontsize="medium")
    handles = [Line2D([], [], marker=marker, linestyle="", color="black", label=process)
               for process, marker in PROCESS_MARKERS.items()
               if any(row["process"] == process for row in found)]
    handles += [Line2D([], [], marker="o", linestyle="", markerfacecolor="white",
                       markeredgecolor="black", label="left out (filled: released)"),
                Line2D([], [], color="black", linestyle="--", label=f"{limit:g}% limit")]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize="small",
                  frameon=False, bbox_to_anchor=(0.5, 0.0))
    figure.subplots_adjust(left=0.09, right=0.98, top=1 - 0.35 / height, bottom=1.05 / height,
                           hspace=0.55, wspace=0.3)
    return figure


def main(config, build, out=REPORTS):
    summaries = read_summaries(config, build)
    found = rows(config, summaries)
    limits = {summary["limit_pct"] for summary in summaries.values()}
    if len(limits) != 1:
        raise CornersError(f"the corners were graded against different limits: {sorted(limits)}")
    limit = limits.pop()
    plot = Path(out) / "plots" / "corners.png"
    plot.parent.mkdir(parents=True, exist_ok=True)
    replace(plot, png(figure_of(config, found, limit)))
    path = write_table(Path(out) / "corners.md", config, found, limit,
                       plot.relative_to(Path(out)))
    print(f"compare: {where(path)}, {where(plot)}")
    return found
