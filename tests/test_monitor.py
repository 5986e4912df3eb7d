import string
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CASES
from utdrip import monitor, spice

SWEEPS = CASES / "monitor"
NFET = monitor.Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, "cell")
NFET_DECK = string.Template((CASES / "hand_nfet.sp").read_text())


# FIT GATE
@pytest.mark.parametrize("name, reason", [("kink", "residual 0.079 decade over 0.05"),
                                          ("flat", "no rising subthreshold region")])
def test_committed_sweeps_fail_the_gate(name, reason):
    sweeps = monitor.read_sweeps(SWEEPS / f"{name}.csv")
    result = monitor.fit(sweeps[(name, "high")][0], monitor.drain(sweeps[(name, "high")]))
    assert not result.passed and result.reason == reason
    failures = monitor.gate({("tt_025C_1v80", name, "high"): result}, set())
    assert failures == [f"{name} at tt_025C_1v80, high drain bias: {reason}"]


@pytest.mark.parametrize("count, r2, worst, passes", [
    (12, 0.99901, 0.0499, True), (11, 0.99901, 0.0499, False),
    (12, 0.99899, 0.0499, False), (12, 0.99901, 0.0501, False)])
def test_fit_limits(count, r2, worst, passes):
    assert (monitor.judge(count, r2, worst) == "") is passes


def test_listed_miss_passes_and_fixed_one_fails():
    bad = monitor.Fit(False, "residual 0.06 decade over 0.05", 100, 0.9999, 0.06, 80.0, (0, 1))
    good = monitor.Fit(True, "", 100, 0.9999, 0.01, 80.0, (0, 1))
    listed = {("dev", "tt", "high")}
    assert monitor.gate({("tt", "dev", "high"): bad}, listed) == []
    failures = monitor.gate({("tt", "dev", "high"): good}, listed)
    assert len(failures) == 1 and "fits now" in failures[0]


# WINDOW
def exponential(slopes):
    """A sweep built from per-step slopes (decades per volt), starting at 1e-12 A."""
    vgs = np.arange(len(slopes) + 1) * monitor.STEP_V
    logs = np.concatenate([[-12.0], -12.0 + np.cumsum(np.array(slopes) * monitor.STEP_V)])
    return vgs, 10 ** logs


@pytest.mark.parametrize("runs", [(8, 12), (12, 8)])
def test_longest_run_wins(runs):
    # 25 steps climb off the floor (the last 5 above ten times it), then two runs at the
    # same slope split by a shallow stretch
    first, second = runs
    slopes = [10.0] * 25 + [2.0] * 3 + [10.0] * first + [2.0] * 3 + [10.0] * second
    vgs, current = exponential(slopes)
    start, stop = monitor.window(vgs, current)
    assert stop - start == max(runs)
    assert start == (28 if first > second else 28 + first + 3)


def test_steep_step_under_the_floor_is_no_best_slope():
    # a roundoff step near the floor is steep, but lies below ten times the floor
    vgs, current = exponential([0.0] * 5 + [200.0] + [0.0] * 5 + [10.0] * 30)
    start, stop = monitor.window(vgs, current)
    assert (start, stop) == (11, 41)


# GARBLED SWEEPS
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(monitor.MonitorError, match="missing"):
        monitor.read_sweeps(tmp_path / "none.csv")


@pytest.mark.parametrize("text, message", [
    ("device,bias,vgs_V,source_A\n", "columns"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\nd,high,0,x,1,1\n", "unreadable"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\nd,middle,0,1,1,1\n", "not a sweep point"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\n", "no sweep"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweeps.csv"
    path.write_text(text)
    with pytest.raises(monitor.MonitorError, match=message):
        monitor.read_sweeps(path)


def test_sweep_short_of_one_nanoampere_fails():
    vgs, current = exponential([10.0] * 40)
    assert current[-1] / 0.42 < monitor.REFERENCE_A_UM
    with pytest.raises(monitor.MonitorError, match="never reaches"):
        monitor.crossing(vgs, current, 0.42)


def test_crossing_interpolates_in_log():
    vgs = np.array([0.0, 0.005, 0.010])
    current = np.array([1e-11, 1e-10, 1e-9]) * 0.5
    # 1 nA/um on a 0.5 um device is 5e-10 A, between the second and third points
    found = monitor.crossing(vgs, current, 0.5)
    assert found == pytest.approx(0.005 + 0.005 * (np.log10(5e-10) - np.log10(5e-11)) / 1.0, rel=1e-6, abs=0)


# SIZE BINS
def test_size_bins(config):
    bins = monitor.model_bins(config.models, "tt")
    assert monitor.has_bin(bins, NFET)
    assert not monitor.has_bin(bins, monitor.Device("sky130_fd_pr__nfet_01v8", 0.36, 0.15, "twin"))
    assert monitor.has_bin(bins, monitor.Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15, "cell"))


def test_missing_bin_aborts_ngspice(simulator, tmp_path):
    # the check above matches ngspice, which stops the whole session on such a device
    corner = simulator.corner("tt_025C_1v80")
    deck = NFET_DECK.substitute(models=simulator.deck_models(corner), section=corner.models,
                                temp=corner.temp, gmin=f"{corner.gmin:g}", vdd=corner.vdd,
                                drain="out", source="ground", geometry="w=0.36 l=0.15")
    with pytest.raises(spice.SpiceError):
        blocks = spice.parse_blocks(spice.run(deck, tmp_path, "hand"))
        assert blocks and blocks[0].converged


# FIGURES AGAINST A HAND CALCULATION AND A SECOND SIMULATION
@pytest.fixture(scope="module")
def measured(simulator, tmp_path_factory):
    """One monitor session of nfet_01v8 W 0.42 at tt and at ss, and the single-device deck
    of the same device at ss with its channel current read at the source terminal."""
    folder = tmp_path_factory.mktemp("monitor")
    ss = simulator.corner("ss_n40C_1v60")
    deck = NFET_DECK.substitute(models=simulator.deck_models(ss), section=ss.models, temp=ss.temp,
                                gmin=f"{ss.gmin:g}", vdd=ss.vdd, drain="out", source="ground",
                                geometry=NFET.geometry)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(monitor.sweep_corner, simulator.path, name, [NFET], folder)
                for name in ("tt_025C_1v80", "ss_n40C_1v60")}
        alone = spice.parse_blocks(spice.run(deck, folder / "alone", "hand"))[0]
        found = {}
        for name, job in jobs.items():
            rows, _ = job.result()
            path = folder / f"sweeps_{name}.csv"
            with open(path, "w") as handle:
                handle.write(",".join(monitor.SWEEP_COLUMNS) + "\n")
                for row in rows:
                    handle.write(",".join(str(row[key]) for key in monitor.SWEEP_COLUMNS) + "\n")
            found[name] = monitor.read_sweeps(path)
    return found, alone


def test_ss_and_dibl_by_hand(simulator, measured):
    sweeps = measured[0]["tt_025C_1v80"]
    corner = simulator.corner("tt_025C_1v80")
    values, fits = monitor.figures(NFET, sweeps, corner.vdd, corner.gmin)
    low, high = sweeps[(NFET.name, "low")], sweeps[(NFET.name, "high")]

    # SS from two points 50 mV apart in the middle of the low-bias window
    first, last = fits["low"].window
    middle = (first + last) / 2
    one, two = (int(np.argmin(np.abs(low[0] - middle + shift))) for shift in (0.025, -0.025))
    current = np.abs(monitor.drain(low))
    hand = 1000 * (low[0][two] - low[0][one]) / (np.log10(current[two]) - np.log10(current[one]))
    assert values["ss_low_mV_dec"] == pytest.approx(hand, rel=0.10, abs=0)
    assert 60 < hand < 120

    # DIBL from the first point at or above 1 nA/um on each sweep
    def first_above(sweep):
        density = np.abs(sweep[1]) / NFET.width
        return sweep[0][np.nonzero(density >= 1e-9)[0][0]]

    hand = 1000 * (first_above(low) - first_above(high)) / (corner.vdd - monitor.LOW_VDS)
    assert hand > 0
    assert values["dibl_mV_V"] == pytest.approx(hand, abs=1000 * monitor.STEP_V / (corner.vdd - 0.05))


def test_ioff_against_a_single_device_deck(simulator, measured):
    sweeps, alone = measured
    corner = simulator.corner("ss_n40C_1v60")
    values, _ = monitor.figures(NFET, sweeps["ss_n40C_1v60"], corner.vdd, corner.gmin)
    assert alone.converged
    channel = alone.values["i(vground)"]
    print(f"\nIoff at ss: monitor {values['ioff_sat_A_um'] * NFET.width:.4e} A, "
          f"single device {channel:.4e} A, GIDL {values['igidl_A_um'] * NFET.width:.4e} A")
    assert values["ioff_sat_A_um"] * NFET.width == pytest.approx(channel, rel=0.01, abs=0)
    # The bulk current at ss is mostly gmin x VDD across the drain junction.
    assert values["igidl_gmin_bound"]
