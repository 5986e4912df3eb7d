from pathlib import Path

from .bounds import UNMODIFIED, WRITTEN, worst

BASES = {"reference": "the reference", "states": "the states' booking"}


def pw(value):
    return "" if value is None else f"{value * 1e12:.4g}"


def verdict(check):
    if check.reason:
        return f"FAIL ({check.reason})"
    return "pass" if check.passed else "FAIL"


def describe(check):
    return (f"{check.vector} {check.instance} ({check.state}) {check.view} against "
            f"{BASES[check.basis]}: STA {pw(check.sta)} pW, SPICE {pw(check.spice)} pW, "
            f"error {pw(check.error)} pW against {pw(check.allowed)} pW")


def describe_agreement(found):
    return (f"{found.instance} ({found.state}) {found.figure} against the state alone: "
            f"{found.session:.7g} W in the cell's session, {found.alone:.7g} W alone, "
            f"{found.error:.3g} W ({found.relative:.3%}) against {found.allowed:.3g} W"
            + (f", {found.reason}" if found.reason else ""))


def largest(agreements):
    """(relative, absolute): the agreements of passing readings that differ most each way."""
    compared = [found for found in agreements if not found.reason]
    if not compared:
        return None, None
    return (max(compared, key=lambda found: found.relative),
            max(compared, key=lambda found: abs(found.error)))


def alone_summary(agreements):
    relative, absolute = largest(agreements)

    def figures(found):
        return None if found is None else {
            "instance": found.instance, "state": found.state, "figure": found.figure,
            "session_W": found.session, "alone_W": found.alone, "error_W": found.error,
            "relative": found.relative, "allowed_W": found.allowed}
    return {"readings": len(agreements),
            "apart": sum(not found.passed for found in agreements),
            "relative": figures(relative), "absolute": figures(absolute)}


def alone_lines(agreements, settings):
    apart = [found for found in agreements if not found.passed]
    relative, absolute = largest(agreements)
    lines = ["", "## One state per session", "",
             "At this corner every walked state is also solved in a session of its own, the "
             "reference's form before it took one session per cell. Each reading of the two, "
             "the instance total and each rail, must agree within the reference's KCL bound, "
             f"max({settings['kcl_pct']:g}% of the larger, {settings['kcl_floor_A']:g} A × VDD).",
             "", f"{len(agreements)} readings compared, {len(apart)} apart."]
    if relative is not None and absolute.error == 0.0:
        lines += ["Every reading of the two agreed to the last printed digit."]
    elif relative is not None:
        lines += [f"The largest relative difference was {relative.relative:.3g} "
                  f"({describe_agreement(relative)}), and the largest absolute difference "
                  f"{abs(absolute.error):.3g} W ({describe_agreement(absolute)})."]
    if apart:
        lines += ["", "| instance | state | reading | cell's session (W) | alone (W) | "
                      "difference (W) | allowed (W) | verdict |",
                  "| --- | --- | --- | ---: | ---: | ---: | ---: | --- |"]
        lines += [f"| {found.instance} | {found.state} | {found.figure} | {found.session:.7g} "
                  f"| {found.alone:.7g} | {found.error:.3g} | {found.allowed:.3g} "
                  f"| FAIL{f' ({found.reason})' if found.reason else ''} |" for found in apart]
    return lines


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def kinds(totals, views):
    """The five kinds of check, each ranked on its own."""
    return {"instance": [check for check in totals if check.view not in (UNMODIFIED, WRITTEN)],
            "unmodified library": [check for check in totals if check.view == UNMODIFIED],
            "written library": [check for check in totals if check.view == WRITTEN],
            "view against the reference": [check for check in views if check.basis == "reference"],
            "view against the states' booking": [check for check in views
                                                 if check.basis == "states"]}


def table(checks, figures, with_view):
    names = ["vector", "instance", "state"] + (["view"] if with_view else [])
    lines = ["| " + " | ".join(names + figures + ["error", "allowed", "verdict"]) + " |",
             "|" + " --- |" * len(names) + " ---: |" * 4 + " --- |"]
    for check in checks:
        keys = [check.vector, check.instance, check.state] + ([check.view] if with_view else [])
        values = [pw(check.sta), pw(check.spice), pw(check.error), pw(check.allowed)]
        lines.append("| " + " | ".join(keys + values + [verdict(check)]) + " |")
    return lines


def write(path, corner, run, sources, limits, settings, totals, views, below, readings,
          extrapolated=False, netlist="proof/lpflow_cells.v", vectors="proof/vectors.csv",
          left_out=None, agreements=None):
    found = kinds(totals, views)
    walked = {(instance, reading.state): reading for (_, instance), reading in readings.items()}
    cells = {instance for instance, _ in walked}
    passed = [reading for reading in walked.values() if reading.passed]
    lines = [f"# Proof at {corner}" + (", model extrapolation" if extrapolated else ""), "",
             f"Run: `{run}`", "",
             "OpenSTA reads the characterisation library, each library released here and "
             "one rail view per supply pin, "
             f"applies each vector of {vectors} with set_case_analysis, and reports the "
             f"leakage of every instance of {netlist}. The reference is a separate "
             "ngspice session for each cell, built by the proof from the same netlist and "
             "build/extracted with one source per pin, which solves every state the vectors "
             "walk the cell in, once with node 0 at ground and once at the supply level. A "
             "combinational cell is read at its plain operating point, a stored level after a "
             "held release. It "
             "takes the instance total from the ground side (VGND and VNB), reads each supply "
             "from its own source and splits VPB among the supplies by the saved bulk currents "
             "of the p-channel devices in it. The sum of the views, and report_power on the "
             "characterisation library and on each released library, must each meet "
             f"max({limits['instance_pct']:g}% of SPICE, {limits['instance_floor_W'] * 1e12:g} pW) "
             "against the reference total. Each view must meet "
             f"max({limits['view_pct']:g}%, {limits['view_floor_W'] * 1e15:g} fW) against the "
             "reference's reading of its rail, and "
             f"max({limits['view_pct']:g}%, {limits['resolved_floor_W'] * 1e15:g} fW) against "
             "the power the states run booked to its pin, or "
             f"max({limits['view_pct']:g}%, {limits['view_floor_W'] * 1e15:g} fW) where that "
             "share is a gmin upper bound. Powers are in pW.", "",
             "| library | file |", "| --- | --- |"]
    lines += [f"| {name} | {file} |" for name, file in sources.items()]
    if left_out:
        lines += ["", "The proof leaves out the instances of the cells that this corner leaves "
                      "out, with their ports and vector columns:", "",
                  "| cell | why |", "| --- | --- |"]
        lines += [f"| {cell} | {why} |" for cell, why in left_out.items()]

    lines += ["", "## Reference", "",
              "| setting | value |", "| --- | ---: |"]
    lines += [f"| {name} | {value if isinstance(value, str) else format(value, 'g')} |"
              for name, value in settings.items()]
    lines += ["", f"{len(passed)} of the {len(walked)} states walked converged and held every "
                  f"output at its level, in one session for each of the {len(cells)} cells."]
    if passed:
        well = max(passed, key=lambda reading: abs(reading.well_error))
        sides = max(passed, key=lambda reading: abs(reading.supply_side - reading.total))
        lines += [f"The largest difference between the device bulk currents and I(VPB) was "
                  f"{well.well_error:.3g} A (I(VPB) {well.well:.4g} A), and between the supply "
                  f"side and the ground side {(sides.supply_side - sides.total) * 1e12:.3g} pW "
                  f"(ground side {pw(sides.total)} pW)."]

    if agreements is not None:
        lines += alone_lines(agreements, settings)

    lines += ["", "## Instances", ""]
    lines += table(found["instance"], ["STA, sum of views", "reference"], with_view=False)
    lines += ["", "## Unmodified library against the reference", "",
              "report_power on the combined characterisation library as written, which holds "
              "every cell characterised here, released or not, held to the same instance "
              "bound.", ""]
    lines += table(found["unmodified library"], ["report_power", "reference"], with_view=False)
    lines += ["", "## Written libraries against the reference", ""]
    released = sorted({name for name in sources if name.startswith("written ")})
    if released:
        lines += ["report_power on each library released at this corner, read as written with "
                  "the same case analysis, on the proof netlist less the instances of cells the "
                  "library does not hold, held to the same instance bound "
                  f"({listed([sources[name] for name in released])}).", ""]
        lines += table(found["written library"], ["report_power", "reference"],
                       with_view=False)
    else:
        lines += ["No library is released at this corner, so none is read."]
    lines += ["", "## Rail views against the reference", ""]
    lines += table(found["view against the reference"], ["STA", "reference"], with_view=True)
    lines += ["", "## Rail views against the states' booking", ""]
    lines += table(found["view against the states' booking"], ["STA", "states booked"],
                   with_view=True)

    lines += ["", "## Worst cases", ""]
    lines += [f"- {name.capitalize()}: {describe(worst(checks))}."
              for name, checks in found.items() if checks]

    lines += ["", "## Below the instance floor", "",
              f"States whose reference total is under {limits['instance_floor_W'] * 1e12:g} pW, "
              "where the instance bound is the floor and the rail views carry the proof.", ""]
    lines += [f"- {cell} {state}: {pw(total)} pW" for cell, state, total in below] or ["- none"]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
