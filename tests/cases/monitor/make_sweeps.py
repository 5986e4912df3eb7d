import csv
from pathlib import Path

HERE = Path(__file__).parent
COLUMNS = ["device", "bias", "vgs_V", "source_A", "drain_A", "bulk_A"]


def sweep(name, channel, floor=0.0):
    rows = []
    for bias in ("low", "high"):
        for step in range(421):
            vgs = round(-0.5 + 0.005 * step, 3)
            current = channel(vgs)
            rows.append({"device": name, "bias": bias, "vgs_V": f"{vgs:g}",
                         "source_A": f"{current:.10g}", "drain_A": f"{-(current + floor):.10g}",
                         "bulk_A": f"{floor:.10g}" if floor else "0"})
    return rows


def kink(vgs):
    # 80 mV/dec below 0.1 V and 86 mV/dec above, over a 1e-14 A floor
    floor = 1e-14
    if vgs < 0.1:
        return floor + 1e-9 * 10 ** ((vgs - 0.1) / 0.080)
    return floor + 1e-9 * 10 ** ((min(vgs, 0.6) - 0.1) / 0.086)


def flat(vgs):
    return 1e-14 * (1 + 0.5 * max(0.0, vgs))


def bend(vgs):
    # 80 mV/dec below -0.1 V and 160 mV/dec above, 10 pA at Vgs 0
    knee = 1e-11 / 10 ** (0.1 / 0.160)
    if vgs < -0.1:
        return knee * 10 ** ((vgs + 0.1) / 0.080)
    return knee * 10 ** ((min(vgs, 0.6) + 0.1) / 0.160)


def floor(vgs):
    # 67 mV/dec, 1 pA at Vgs 0
    return 1e-12 * 10 ** (min(vgs, 0.4) / 0.067)


def start(vgs):
    # 130 mV/dec through 1 nA at -0.3 V, so 10 pA falls at -0.56 V
    return 1e-9 * 10 ** ((min(vgs, 0.4) + 0.3) / 0.130)


CASES = {"kink": (kink, 0.0), "flat": (flat, 0.0), "bend": (bend, 0.0),
         "floor": (floor, 2.4e-13), "start": (start, 0.0)}

for name, (channel, junction) in CASES.items():
    with open(HERE / f"{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(sweep(name, channel, junction))
