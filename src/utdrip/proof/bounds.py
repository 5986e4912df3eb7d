from dataclasses import dataclass

UNMODIFIED = "unmodified"     # report_power on the characterisation library as written
WRITTEN = "written"           # report_power on a released library as written


@dataclass
class Check:
    corner: str
    vector: str
    instance: str
    state: str
    view: str            # "total" or a supply pin
    sta: float           # W
    spice: float         # W
    allowed: float       # W
    reason: str = ""     # a reference reading that failed
    basis: str = "reference"    # "reference" or "states", what SPICE stands for

    @property
    def error(self):
        return self.sta - self.spice

    @property
    def passed(self):
        return not self.reason and abs(self.error) <= self.allowed

    @property
    def ratio(self):
        return float("inf") if self.reason else abs(self.error) / self.allowed


def allowed(spice, pct, floor):
    if pct <= 0 or floor <= 0:
        raise ValueError("a proof bound needs a positive percentage and floor")
    return max(abs(spice) * pct / 100.0, floor)


def worst(checks):
    """The check with the largest error against its bound; the first of equals."""
    if not checks:
        raise ValueError("no proof check to rank")
    found = checks[0]
    for check in checks[1:]:
        if check.ratio > found.ratio:
            found = check
    return found
