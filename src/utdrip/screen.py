import statistics
from dataclasses import dataclass


class ScreenError(Exception):
    pass


@dataclass
class Screened:
    values: dict
    kept: list
    dropped: list
    passed: bool
    reason: str


def window(median, range_pct, floor):
    return max(abs(median) * range_pct / 100.0, floor)


def screen(observations, range_pct, floor, min_accepted, floors=None):
    """observations: {name: {pin: value}} of the converged, level-checked observations;
    floors gives another floor to some keys, such as node voltages."""
    floors = floors or {}
    if min_accepted < 1:
        raise ScreenError("min_accepted must be at least 1")
    names = sorted(observations)
    if not names:
        return Screened({}, [], [], False, "no accepted observation")
    pins = sorted(observations[names[0]])
    for name in names:
        if sorted(observations[name]) != pins:
            raise ScreenError(f"observation {name} has pins {sorted(observations[name])}, not {pins}")

    medians = {pin: statistics.median(observations[name][pin] for name in names) for pin in pins}
    kept, dropped = [], []
    for name in names:
        inside = all(abs(observations[name][pin] - medians[pin])
                     <= window(medians[pin], range_pct, floors.get(pin, floor)) for pin in pins)
        (kept if inside else dropped).append(name)

    if len(kept) < min_accepted:
        return Screened({}, kept, dropped, False,
                        f"{len(kept)} observations in range, {min_accepted} needed")
    values = {pin: statistics.median(observations[name][pin] for name in kept) for pin in pins}
    return Screened(values, kept, dropped, True, "")
