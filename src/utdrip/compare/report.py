import math
from pathlib import Path

from ..config import ROOT, SUPPLY_PINS, TRUSTED_MAX_C, pdk_root
from .grade import POWER_COLUMNS, blank


# FINDINGS REPORT
def picowatts(value):
    if value is None:
        return ""
    value = float(f"{value * 1e12:.4g}")
    if value == 0:
        return "0"
    places = 3 - math.floor(math.log10(abs(value)))
    return f"{value:.{places}f}" if places > 0 else f"{value:.0f}"


def short(name):
    return name.split("__", 1)[-1]


def device(row):
    if blank(row["leaking_device"]):
        return ""
    text = (f"{row['leaking_device']} {row['leaking_model']} "
            f"{float(row['leaking_w_um']):g}/{float(row['leaking_l_um']):g}")
    figures = row.get("monitor")
    if figures:
        fitted = " (no fit)" if figures["fit_high"].startswith("no fit") else ""
        text += (f"; Ioff {float(figures['ioff_sat_A_um']):.3g} A/um, "
                 f"SS {float(figures['ss_high_mV_dec']):.1f} mV/dec{fitted}, "
                 f"DIBL {float(figures['dibl_mV_V']):.1f} mV/V")
    return text


def zero_gmin_note(row):
    if row.get("resolution_failed"):
        return "no zero-gmin figure: the run at ten times gmin did not converge"
    pins = row["unresolved"].split()
    if all(pin in row["zero_gmin"] for pin in pins):
        return ", ".join(f"zero-gmin {pin} {picowatts(row['zero_gmin'][pin])}" for pin in pins)
    move = row["node_move_V"]
    moved = "" if move is None else f" (a free node moved {move * 1e3:.3g} mV)"
    return f"no zero-gmin figure{moved}"


def where(path):
    path = Path(path)
    for base, label in ((ROOT, ""), (pdk_root(), "$PDK_ROOT/")):
        if path.is_relative_to(base):
            return label + str(path.relative_to(base))
    return str(path)


def row_notes(row):
    if row["status"] == "pass":
        return []
    return [" ".join(str(part) for part in (row["status"], row["reason"]) if not blank(part))]


def designed(row):
    """A state with no off device whose current is nonzero: a designed current, not leakage."""
    return bool(row.get("conducting_stack") and row["total_W"])


def state_notes(row):
    notes = []
    if row.get("shipped_as"):
        notes.append(f"shipped as {row['shipped_as']} only")
    if row.get("no_dc_path"):
        notes.append(f"no DC path in the models: {row['no_dc_path']} written as 0")
    if designed(row):
        notes.append(f"no device off: a designed current through {row['conducting_stack']}, "
                     f"not leakage; the device named has the largest Vds")
    elif row.get("conducting_stack"):
        notes.append("no device off; the device named has the largest Vds")
    if row["unresolved"]:
        notes.append(f"unresolved {row['unresolved']}, {zero_gmin_note(row)}")
    if row.get("kept_level") is not None:
        kept, converged = row["kept_level"].split("/")
        notes.append(f"level kept in {kept} of {converged} converged")
    return notes


def write_unshipped(path, corner, rows, states_path, run, sections, extrapolated):
    """Findings at a corner where the kit ships no table: the measured states alone."""
    lines = [f"# Leakage findings at {corner}" + (", model extrapolation" if extrapolated else ""),
             "", f"Run: `{run}`", ""]
    if extrapolated:
        lines += [f"The models are used here past {TRUSTED_MAX_C:g} C, the highest temperature "
                  "they are trusted at, so every figure of this corner is a model "
                  "extrapolation.", ""]
    lines += ["The kit ships no Liberty at this corner, so no state is graded and no kit median "
              "applies.", "",
              f"The states are measured in ngspice ({where(states_path)}). Powers are in pW. A "
              "share marked unresolved in the last column moved by 5% or more between gmin and "
              "ten times gmin, so it is a gmin upper bound, with the zero-gmin figure beside it "
              "where every free node moved by less than 1 mV.", "",
              f"| cell | state | utdrip | {' | '.join(SUPPLY_PINS)} "
              "| leaking device (W/L um); its monitor figures at VDD | note |",
              "| --- | --- | ---: |" + " ---: |" * len(SUPPLY_PINS) + " --- | --- |"]
    for row in rows:
        note = row_notes(row) + state_notes(row)
        lines.append(
            f"| {short(row['cell'])} | {row['state']} | {picowatts(row['total_W'])} "
            + "".join(f"| {picowatts(row[column])} " for column in POWER_COLUMNS)
            + f"| {device(row)} | {', '.join(note)} |")
    return write_lines(path, lines, sections)


def write_lines(path, lines, sections):
    for section in sections:
        lines += [""] + list(section)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_findings(path, corner, rows, median, *, limit_pct, uncovered, overlap, means, kit_path,
                   states_path, run, sections=(), extrapolated=False, libraries=()):
    if kit_path is None:
        return write_unshipped(path, corner, rows, states_path, run, sections, extrapolated)
    graded = [row for row in rows if row["digit"] is not None]
    lines = [
        f"# Leakage findings at {corner}" + (", model extrapolation" if extrapolated else ""),
        "", f"Run: `{run}`", "",
        f"We grade the state leakage measured in ngspice ({where(states_path)}) against "
        f"the shipped Liberty {where(kit_path)}. The error is e = (utdrip − shipped) / shipped, and "
        f"the digit is the wafer-map code of CMOS Testing for the Student Run Factory "
        f"(Test 04, NMOS VT wafer map), with 5 within 10%, 4 and 6 within 30%, 3 and 7 "
        f"within 50%, 2 and 8 within 70% and 1 and 9 beyond. Powers are in pW. A state is graded "
        f"when it passed the screen and exactly one shipped `when` holds for it. "
        f"A share marked unresolved in the last column moved by 5% or more between gmin and "
        f"ten times gmin, so it is a gmin upper bound. Beside it stands the zero-gmin figure "
        f"I0 = I(g) − (I(10g) − I(g)) / 9, given only where every free node moved by less "
        f"than 1 mV between the two runs.", "",
        f"| cell | state | utdrip | {' | '.join(SUPPLY_PINS)} | shipped | error (%) | digit "
        "| leaking device (W/L um); its monitor figures at VDD | note |",
        "| --- | --- | ---: |" + " ---: |" * len(SUPPLY_PINS) + " ---: | ---: | :---: | --- | --- |"]
    for row in rows:
        note = row_notes(row)
        if row.get("ungraded"):
            note.append(f"ungraded: {row['ungraded']}")
        if row["state"] in uncovered.get(row["cell"], []):
            note.append("uncovered")
        if row["state"] in overlap.get(row["cell"], []):
            note.append("overlap")
        note += state_notes(row)
        error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
        lines.append(
            f"| {short(row['cell'])} | {row['state']} | {picowatts(row['total_W'])} "
            + "".join(f"| {picowatts(row[column])} " for column in POWER_COLUMNS)
            + f"| {picowatts(row['shipped_W'])} | {error} | {row['digit'] or ''} "
            f"| {device(row)} | {', '.join(note)} |")

    if median is None:
        lines += ["", "No cell-state can be graded at this corner, so there is no kit median "
                  "for any library, and none can be released on one.", ""]
    else:
        lines += ["", f"Median of abs(e) over the {len(graded)} graded states of every library "
                  f"together: {median:.1f}%. The release is decided per library, on the medians "
                  f"below.", ""]
    if libraries:
        lines += list(libraries) + [""]

    lines += ["## Digit map", "", "One row per cell, states in table order; 0 marks a state that was not graded.", "",
              "| cell | digits |", "| --- | --- |"]
    for cell in dict.fromkeys(row["cell"] for row in rows):
        digits = " ".join(str(row["digit"] or 0) for row in rows if row["cell"] == cell)
        lines.append(f"| {short(cell)} | {digits} |")

    lines += ["", "## Coverage of the shipped when", "",
              "| cell | uncovered states | overlapping states |", "| --- | --- | --- |"]
    for cell in uncovered:
        lines.append(f"| {short(cell)} | {', '.join(uncovered[cell]) or 'none'} "
                     f"| {', '.join(overlap[cell]) or 'none'} |")

    lines += ["", "## Cell leakage", "",
              "The measured mean is left blank for a cell with a state that did not pass. The "
              "second column counts the cell's shipped leakage_power groups and, of them, the "
              "ones with a positive value.", "",
              "| cell | shipped leakage_power groups | shipped cell_leakage_power | mean of shipped states | mean of utdrip states |",
              "| --- | --- | ---: | ---: | ---: |"]
    for cell, mean in means.items():
        lines.append(f"| {short(cell)} | {shipped_groups(mean)} | {picowatts(mean['cell_leakage_W'])} "
                     f"| {picowatts(mean['shipped_mean_W'])} | {picowatts(mean['measured_mean_W'])} |")
    return write_lines(path, lines, sections)


def shipped_groups(mean):
    if mean.get("groups") is None:
        return ""
    if not mean["groups"]:
        return "none"
    return f"{mean['groups']}, {mean['positive']} positive"


# STUDIES ON THE SAMPLE
def not_run(config, expected, ran, study):
    """The expected cells that a study has no rows of. Each must lie outside the study sample,
    and a cell of the sample without rows fails."""
    missing = [cell for cell in expected if cell.name not in ran]
    sampled = [cell.short for cell in missing if config.in_sample(cell)]
    if sampled:
        raise ValueError(f"the {study} has no rows of {', '.join(sampled)}, which the study "
                         f"sample holds, so the study must be run again")
    return missing


def sample_lines(config, missing):
    """The sentence naming the sample, and the cells that the study did not run on."""
    lines = [config.sample_sentence()]
    if missing:
        lines.append("Not in the study sample, so not run here: "
                     + ", ".join(cell.short for cell in missing) + ".")
    return [" ".join(lines), ""]


# VPWRIN IN BOTH DIRECTIONS
def directions_section(grade, rows, run, scope=()):
    """The VPWRIN shifters with VPWRIN under VPWR and over it, every rail by state."""
    kit = {(row["cell"], row["state"]): row for row in grade.rows}
    lines = ["## VPWRIN in both directions", "",
             f"Run: `{run}`", "",
             "The VPWRIN shifters with VPWRIN under VPWR (level up) and over it (level down), A "
             "high driven at the VPWRIN level and VPB with VPWR. Each supply's power is taken at "
             "its own level, and a state whose output does not reach its level, or fails its "
             "screen, is named with its reason. The row at VDD is the state as graded above. A "
             "study only, never written to the library. Powers in pW, currents in A.", "",
             *scope,
             "| cell | state | VPWRIN (V) | VPWR (V) | total | VPWR | VPWRIN | I(VPWRIN) | note |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for row in rows:
        graded = kit.get((row["cell"], row["state"]))
        if graded is None:
            raise ValueError(f"VPWRIN point {row['cell']} {row['state']} has no graded state")
        passed = row["status"] == "pass"
        value = (lambda key: float(row[key]) if passed else None)
        current = f"{float(row['current_VPWRIN_A']):.4g}" if passed else ""
        lines.append(f"| {short(row['cell'])} | {row['state']} | {float(row['vpwrin_V']):g} "
                     f"| {float(row['vpwr_V']):g} | {picowatts(value('total_W'))} "
                     f"| {picowatts(value('power_VPWR_W'))} | {picowatts(value('power_VPWRIN_W'))} "
                     f"| {current} | {'' if passed else 'fail: ' + row['reason']} |")
    for key in dict.fromkeys((row["cell"], row["state"]) for row in rows):
        graded = kit[key]
        lines.append(f"| {short(key[0])} | {key[1]} | VDD | VDD | {picowatts(graded['total_W'])} "
                     f"| {picowatts(graded['power_VPWR_W'])} | {picowatts(graded['power_VPWRIN_W'])} "
                     "| | as graded |")
    return lines


# PLAIN NETLIST STUDY
def plain_section(grade, plain, scope=()):
    """The kit's plain netlist graded beside the extracted one. A plain state that fails is
    listed with its reason, because a fault of the kit's netlist shows there."""
    extracted = {(row["cell"], row["state"]): row for row in grade.rows}
    lines = ["## Plain netlist study", "",
             "The same states measured on the kit's plain SPICE, which gives no drain and source "
             "areas, graded against the same shipped values. The written library never uses it.", "",
             *scope,
             "| cell | state | extracted | plain | plain / extracted | plain error (%) | digit | note |",
             "| --- | --- | ---: | ---: | ---: | ---: | :---: | --- |"]
    for row in plain.rows:
        other = extracted.get((row["cell"], row["state"]))
        if other is None:
            raise ValueError(f"plain state {row['cell']} {row['state']} has no extracted twin")
        ratio = ("" if row["total_W"] is None or not other["total_W"]
                 else f"{row['total_W'] / other['total_W']:.3g}")
        error = "" if row["error_pct"] is None else f"{row['error_pct']:+.1f}"
        lines.append(f"| {short(row['cell'])} | {row['state']} | {picowatts(other['total_W'])} "
                     f"| {picowatts(row['total_W'])} | {ratio} | {error} | {row['digit'] or ''} "
                     f"| {', '.join(row_notes(row))} |")
    failed = [row for row in plain.rows if row["status"] != "pass"]
    lines.append("")
    if failed:
        lines.append(f"{len(failed)} plain states failed and are not graded: "
                     + ", ".join(f"{short(row['cell'])} {row['state']}" for row in failed) + ".")
    if plain.median_pct is None:
        lines.append("No plain state is graded, so the plain netlist has no kit median.")
    else:
        lines.append(f"Kit median of the plain netlist: {plain.median_pct:.1f}% "
                     f"(extracted: {grade.median_pct:.1f}%).")
    return lines


# LOW-SUPPLY STUDY
def lowsupply_section(grade, rows, run, scope=()):
    """The level shifters with LOWLVPWR below VPWR, beside their figures at the kit's levels."""
    kit = {(row["cell"], row["state"]): row for row in grade.rows}
    lines = ["## Low-supply study", "",
             f"Run: `{run}`", "",
             "The level shifters with LOWLVPWR below VPWR and every other supply at VDD, A high "
             "driven at the LOWLVPWR level. The row at VDD is the state as graded above. A study "
             "only, never written to the library. Powers in pW, currents in A.", "",
             *scope,
             "| cell | state | LOWLVPWR (V) | total | VPWR | LOWLVPWR | I(LOWLVPWR) | note |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    cells = dict.fromkeys(row["cell"] for row in rows)
    for cell in cells:
        for state in dict.fromkeys(row["state"] for row in rows if row["cell"] == cell):
            graded = kit.get((cell, state))
            if graded is None:
                raise ValueError(f"low-supply point {cell} {state} has no graded state")
            points = sorted((row for row in rows if row["cell"] == cell and row["state"] == state),
                            key=lambda row: float(row["lowlvpwr_V"]))
            for row in points:
                passed = row["status"] == "pass"
                value = (lambda key: float(row[key]) if passed else None)
                current = f"{float(row['current_LOWLVPWR_A']):.3g}" if passed else ""
                lines.append(f"| {short(cell)} | {state} | {float(row['lowlvpwr_V']):g} "
                             f"| {picowatts(value('total_W'))} | {picowatts(value('power_VPWR_W'))} "
                             f"| {picowatts(value('power_LOWLVPWR_W'))} | {current} "
                             f"| {'' if passed else 'fail: ' + row['reason']} |")
            lines.append(f"| {short(cell)} | {state} | VDD | {picowatts(graded['total_W'])} "
                         f"| {picowatts(graded['power_VPWR_W'])} "
                         f"| {picowatts(graded['power_LOWLVPWR_W'])} | | as graded |")
    return lines
