import math
from dataclasses import dataclass

import numpy as np

from ..config import TRUSTED_MAX_C
from .sweep import COLDEST_C, GRID_SLACK_C

KELVIN = 273.15
BOLTZMANN_EV = 8.617333262e-5     # eV/K
WIDE_FIT_C = (COLDEST_C, TRUSTED_MAX_C)
LOCAL_FIT_C = (100.0, TRUSTED_MAX_C)
HOT_C = 150.0
MIN_R2 = 0.99
MIN_FIT_POINTS = 3
FALL_PCT = 1.0


class FitError(ValueError):
    pass


# ARRHENIUS
def kelvin(celsius):
    return celsius + KELVIN


@dataclass
class Fit:
    points: int
    slope: float          # ln(W) per 1/K
    intercept: float      # ln(W)
    r2: float             # of ln(W)

    @property
    def energy_eV(self):
        return -self.slope * BOLTZMANN_EV

    def power(self, celsius):
        return math.exp(self.intercept + self.slope / kelvin(celsius))


def arrhenius(celsius, watts):
    """Least-squares line of ln P against 1/T."""
    if len(celsius) != len(watts):
        raise FitError(f"{len(celsius)} temperatures for {len(watts)} figures")
    if len(celsius) < MIN_FIT_POINTS:
        raise FitError(f"{len(celsius)} accepted steps, {MIN_FIT_POINTS} needed")
    for temperature, power in zip(celsius, watts):
        if not (math.isfinite(power) and power > 0):
            raise FitError(f"{power:g} W at {temperature:g} C is not a positive power")
    x = 1.0 / np.array([kelvin(value) for value in celsius])
    y = np.log(np.array(watts, dtype=float))
    spread = x - x.mean()
    slope = float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))
    intercept = float(y.mean() - slope * x.mean())
    residual = float(np.sum((y - intercept - slope * x) ** 2))
    total = float(np.sum((y - y.mean()) ** 2))
    r2 = 1.0 - residual / total if total > 0 else 1.0
    return Fit(len(celsius), slope, intercept, r2)


def single_energy(fit):
    """The activation energy (eV), or None where one line does not describe the range."""
    return fit.energy_eV if fit.r2 >= MIN_R2 else None


def fit_over(steps, span):
    """(fit, reason) over the accepted steps inside span (C, both ends included)."""
    kept = [(step.temperature, step.total_W) for step in steps
            if step.accepted and span[0] <= step.temperature <= span[1]]
    try:
        return arrhenius([point[0] for point in kept], [point[1] for point in kept]), ""
    except FitError as error:
        return None, str(error)


# RATIO AT 150 C
def hot_ratio(steps):
    """(P(150 C) over the 100 to 125 C fit extrapolated to 150 C, reason)."""
    local, reason = fit_over(steps, LOCAL_FIT_C)
    if local is None:
        return None, f"no fit over {LOCAL_FIT_C[0]:g} to {LOCAL_FIT_C[1]:g} C: {reason}"
    hot = [step for step in steps if abs(step.temperature - HOT_C) < GRID_SLACK_C]
    if not hot or not hot[0].accepted:
        return None, f"{HOT_C:g} C step rejected" + (f": {hot[0].reason}" if hot else "")
    return hot[0].total_W / local.power(HOT_C), ""


# FALLS AND TREND
@dataclass
class Fall:
    first_C: float
    last_C: float
    first_W: float
    last_W: float

    @property
    def change_pct(self):
        return 100.0 * (self.last_W - self.first_W) / self.first_W


def falls(steps, pct=FALL_PCT):
    """Spans over which the figure drops by more than pct between neighbouring accepted steps,
    taken from cold to hot. A step of 0 W has no DC path, so no fall starts there, and a state
    with no DC path at any step has none."""
    kept = sorted((step.temperature, step.total_W) for step in steps if step.accepted)
    if any(watts < 0 for _, watts in kept):
        raise FitError("a step reads a negative total, which no sweep may keep")
    found = []
    for (cool, before), (warm, after) in zip(kept, kept[1:]):
        if before > 0 and after < before * (1.0 - pct / 100.0):
            if found and found[-1].last_C == cool:
                found[-1].last_C, found[-1].last_W = warm, after
            else:
                found.append(Fall(cool, warm, before, after))
    return found


@dataclass
class Trend:
    wide: Fit | None
    wide_reason: str
    energy_eV: float | None
    ratio: float | None
    ratio_reason: str
    falls: list
    rejected: list


def trend(steps):
    wide, wide_reason = fit_over(steps, WIDE_FIT_C)
    ratio, ratio_reason = hot_ratio(steps)
    return Trend(wide, wide_reason, single_energy(wide) if wide else None, ratio, ratio_reason,
                 falls(steps), [step for step in steps if not step.accepted])
