from ..config import SUPPLY_PINS
from .grade import blank, match, parse_state
from .report import picowatts, short


def share_of(row, pin):
    value = row.get(f"power_{pin}_W")
    return None if blank(value) else float(value)


# FINDINGS
def pg_findings(cell, rows, kit_cell):
    primary = {pin for pin, kind in cell.pg_types.items() if kind == "primary_power"}
    side_pins = [pin for pin in SUPPLY_PINS if pin in cell.pg_types and pin not in primary]
    findings = []

    for row in rows:
        if row["cell"] != cell.name or blank(row["total_W"]):
            continue
        total = float(row["total_W"])
        hits, _ = match(kit_cell.groups, parse_state(row["state"]))
        pins = list(dict.fromkeys(group.related_pg_pin for group in hits))
        seen = ["none" if pin is None else pin for pin in pins]

        def finding(pin, share):
            percent = None if share is None or total == 0 else 100.0 * share / total
            return {"cell": cell.name, "state": row["state"], "pin": pin, "share_W": share,
                    "share_pct": percent, "shipped_pins": list(seen)}

        # shares no shipped group books to their pin
        for pin in side_pins:
            share = share_of(row, pin)
            if share and pin not in pins:
                findings.append(finding(pin, share))

        # shipped pins that draw nothing
        for pin in pins:
            if pin is not None and not share_of(row, pin):
                findings.append(finding(pin, share_of(row, pin)))
    return findings


# REPORT SECTION
def write_section(findings):
    lines = ["## Supply booking", "",
             "A state is listed when a supply other than the primary one draws a share that no "
             "matching shipped leakage group books to that pin, or when a matching shipped group "
             "books to a pin that draws nothing in our booking.", ""]
    if not findings:
        return lines + ["None found."]

    lines += ["| cell | state | pin | share (pW) | share of state (%) | shipped group books to |",
              "| --- | --- | --- | ---: | ---: | --- |"]
    for item in findings:
        percent = "" if item["share_pct"] is None else f"{item['share_pct']:.1f}"
        books = ", ".join(item["shipped_pins"]) or "no matching group"
        lines.append(f"| {short(item['cell'])} | {item['state']} | {item['pin']} "
                     f"| {picowatts(item['share_W'])} | {percent} | {books} |")
    return lines
