import csv
from pathlib import Path

HERE = Path(__file__).parent
COLUMNS = ["device", "bias", "vgs_V", "source_A", "drain_A", "bulk_A"]


def sweep(name, channel):
    rows = []
    for bias in ("low", "high"):
        for step in range(421):
            vgs = round(-0.5 + 0.005 * step, 3)
            current = channel(vgs)
            rows.append({"device": name, "bias": bias, "vgs_V": f"{vgs:g}",
                         "source_A": f"{current:.10g}", "drain_A": f"{-current:.10g}",
                         "bulk_A": "0"})
    return rows


def kink(vgs):
    # 80 mV/dec below 0.1 V and 86 mV/dec above: both within 10% of the steepest, so the
    # window runs across the bend and the straight fit misses it by more than 0.05 decade.
    floor = 1e-14
    if vgs < 0.1:
        return floor + 1e-9 * 10 ** ((vgs - 0.1) / 0.080)
    return floor + 1e-9 * 10 ** ((min(vgs, 0.6) - 0.1) / 0.086)


def flat(vgs):
    # pinned at the floor all the way: no point reaches ten times it
    return 1e-14 * (1 + 0.5 * max(0.0, vgs))


for name, channel in (("kink", kink), ("flat", flat)):
    with open(HERE / f"{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(sweep(name, channel))
