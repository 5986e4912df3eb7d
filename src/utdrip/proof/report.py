from pathlib import Path

from .bounds import worst


def pw(value):
    return "" if value is None else f"{value * 1e12:.4g}"


def verdict(check):
    if check.reason:
        return f"FAIL ({check.reason})"
    return "pass" if check.passed else "FAIL"


def describe(check):
    return (f"{check.vector} {check.instance} ({check.state}) {check.view}: STA {pw(check.sta)} pW, "
            f"SPICE {pw(check.spice)} pW, error {pw(check.error)} pW against {pw(check.allowed)} pW")


def table(checks, figures, with_view):
    names = ["vector", "instance", "state"] + (["view"] if with_view else [])
    lines = ["| " + " | ".join(names + figures + ["error", "allowed", "verdict"]) + " |",
             "|" + " --- |" * len(names) + " ---: |" * 4 + " --- |"]
    for check in checks:
        keys = [check.vector, check.instance, check.state] + ([check.view] if with_view else [])
        values = [pw(check.sta), pw(check.spice), pw(check.error), pw(check.allowed)]
        lines.append("| " + " | ".join(keys + values + [verdict(check)]) + " |")
    return lines


def write(path, corner, run, sources, limits, totals, views, unsplit, below):
    lines = [f"# Proof at {corner}", "",
             f"Run: `{run}`", "",
             "OpenSTA reads the characterisation library and one rail view per supply pin, "
             "applies each vector of proof/vectors.csv with set_case_analysis, and reports the "
             "leakage of every instance of proof/lpflow_cells.v. A separate ngspice session for each "
             "instance holds the same cell from build/extracted and books it by the device "
             "split. The "
             f"sum of the views must meet max({limits['instance_pct']:g}% of SPICE, "
             f"{limits['instance_floor_W'] * 1e12:g} pW) against the SPICE total, and each view "
             f"max({limits['view_pct']:g}%, {limits['resolved_floor_W'] * 1e15:g} fW) against "
             "the power booked to its pin, or "
             f"max({limits['view_pct']:g}%, {limits['view_floor_W'] * 1e15:g} fW) where that "
             "share is a gmin upper bound. Powers are in pW.", "",
             "| library | file |", "| --- | --- |"]
    lines += [f"| {name} | {file} |" for name, file in sources.items()]

    lines += ["", "## Instances", ""]
    lines += table(totals, ["STA, sum of views", "SPICE"], with_view=False)
    lines += ["", "## Rail views", ""]
    lines += table(views, ["STA", "SPICE booked"], with_view=True)

    lines += ["", "## Worst cases", "",
              f"- Instance bound: {describe(worst(totals))}.",
              f"- Rail views: {describe(worst(views))}.", ""]

    lines += ["## Below the instance floor", "",
              f"States whose SPICE total is under {limits['instance_floor_W'] * 1e12:g} pW, "
              "where the instance bound is the floor and the rail views carry the proof.", ""]
    lines += [f"- {cell} {state}: {pw(total)} pW" for cell, state, total in below] or ["- none"]

    lines += ["", "## What report_power leaves out", "",
              "report_power on the library itself, unsplit, against the SPICE total. OpenSTA "
              "counts only leakage groups on primary_power pins, so the share booked to a "
              "backup_power pin (KAPWR) is dropped, and a cell with no counted group is given "
              "its cell_leakage_power.", "",
              "| vector | instance | state | report_power | SPICE | SPICE − report_power | dropped share |",
              "| --- | --- | --- | ---: | ---: | ---: | ---: |"]
    for item in unsplit:
        lines.append(f"| {item['vector']} | {item['instance']} | {item['state']} "
                     f"| {pw(item['sta'])} | {pw(item['spice'])} "
                     f"| {pw(item['spice'] - item['sta'])} | {pw(item['dropped'])} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
