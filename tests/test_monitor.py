import string
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CASES
from utdrip import monitor, spice

SWEEPS = CASES / "monitor"
NFET = monitor.Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, "cell")
NFET_DECK = string.Template((CASES / "hand_nfet.sp").read_text())


# COMMITTED CASES
WIDTH = 1.0      # um, the width every committed case is read at


def case(name, bias="high"):
    return monitor.read_sweeps(SWEEPS / f"{name}.csv")[(name, bias)]


@pytest.mark.parametrize("name, reason", [
    ("bend", "R2 0.97428 under 0.999; residual 0.167 decade over 0.05"),
    ("start", "the window meets the start of the sweep at -0.5 V"),
    ("flat", "the window meets the start of the sweep at -0.5 V; R2 0.00000 under 0.999")])
def test_committed_sweeps_fail_the_gate(name, reason):
    vgs, source, _, _ = case(name)
    result = monitor.fit(vgs, source, WIDTH)
    assert not result.passed and result.reason == reason
    failures = monitor.gate({("tt_025C_1v80", name, "high"): result}, set())
    assert failures == [f"{name} at tt_025C_1v80, high drain bias: {reason}"]


def test_bend_lies_inside_its_window():
    vgs, source, _, _ = case("bend")
    result = monitor.fit(vgs, source, WIDTH)
    assert result.window == pytest.approx((-0.21, 0.0), abs=1e-9)
    assert result.window[0] < -0.1 < result.window[1]


def test_junction_floor_stays_out_of_the_fit():
    vgs, source, drain, bulk = case("floor")
    assert np.all(bulk == 2.4e-13)
    result = monitor.fit(vgs, source, WIDTH)
    assert result.passed and result.ss_mV_dec == pytest.approx(67.0, rel=1e-6)
    assert result.window == pytest.approx((-0.13, 0.0), abs=1e-9)
    assert not monitor.fit(vgs, drain, WIDTH).passed
    device = monitor.Device("floor", WIDTH, 0.15, "cell")
    sweeps = {(device.name, bias): sweep
              for (_, bias), sweep in monitor.read_sweeps(SWEEPS / "floor.csv").items()}
    values, fits = monitor.figures(device, sweeps, 1.6, 1e-18)
    assert fits["low"].passed and fits["high"].passed
    assert values["ss_high_mV_dec"] == pytest.approx(67.0, rel=1e-6)


def test_kink_fits_below_its_bend():
    # a listed miss of the cases: the bend at 0.1 V lies above the window, which ends at Ioff
    vgs, source, _, _ = case("kink")
    result = monitor.fit(vgs, source, WIDTH)
    assert result.passed and result.window == pytest.approx((-0.16, 0.0), abs=1e-9)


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
def exponential(ioff, first=-1.0, last=0.6):
    """A 100 mV/dec sweep in monitor steps through ioff at Vgs 0, and the index of Vgs 0."""
    steps = np.arange(round(first / monitor.STEP_V), round(last / monitor.STEP_V) + 1)
    vgs = steps * monitor.STEP_V
    return vgs, ioff * 10 ** (steps / 20.0), int(np.nonzero(steps == 0)[0][0])


@pytest.mark.parametrize("scale, inside", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_window_bottom_edge(scale, inside):
    vgs, current, zero = exponential(2e-11)
    edge = zero - 40
    current[edge] = current[zero] / 100 * scale
    first, last = monitor.window(vgs, current, WIDTH)
    assert last == zero
    assert first == (edge if inside else edge + 1)


@pytest.mark.parametrize("scale, inside", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_window_top_edge(scale, inside):
    # 5e-10 A falls between -0.110 and -0.105 V, and 5e-12 A between -0.310 and -0.305 V
    width = 0.5
    vgs, current, zero = exponential(6e-9)
    edge = zero - 21
    current[edge] = monitor.REFERENCE_A_UM * width * scale
    first, last = monitor.window(vgs, current, width)
    assert last == (edge if inside else edge - 1)
    assert first == zero - 61


@pytest.mark.parametrize("ioff, top, at_zero", [(2e-11, 2e-11, True), (2e-8, 5e-10, False)],
                         ids=["ioff under the reference", "reference under ioff"])
def test_window_top_is_the_lower_of_ioff_and_the_reference(ioff, top, at_zero):
    vgs, current, zero = exponential(ioff)
    first, last = monitor.window(vgs, current, 0.5)
    assert (last == zero) is at_zero
    assert current[last] <= top < current[last + 1]
    assert current[first] >= top / 100 > current[first - 1]
    result = monitor.fit(vgs, current, 0.5)
    assert result.passed and result.ss_mV_dec == pytest.approx(100.0, rel=1e-6)


def test_sweep_that_starts_above_the_reference_meets_its_start():
    vgs, current, _ = exponential(1e-8, first=-0.05)
    result = monitor.fit(vgs, current, WIDTH)
    assert not result.passed and result.points == 0
    assert result.reason.startswith("the window meets the start of the sweep at -0.05 V; ")


# GARBLED SWEEPS
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(monitor.MonitorError, match="missing"):
        monitor.read_sweeps(tmp_path / "none.csv")


@pytest.mark.parametrize("text, message", [
    ("device,bias,vgs_V,source_A\n", "columns"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\nd,high,0,x,1,1\n", "unreadable"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\nd,middle,0,1,1,1\n", "not a sweep point"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\n", "no sweep"),
    ("device,bias,vgs_V,source_A,drain_A,bulk_A\nd,high,0,1,1,1\nd,high,0,1,1,1\n", "does not rise"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweeps.csv"
    path.write_text(text)
    with pytest.raises(monitor.MonitorError, match=message):
        monitor.read_sweeps(path)


def garble(kind):
    vgs, current, zero = exponential(1e-11)
    if kind == "not a number":
        current[zero - 10] = np.nan
    elif kind == "short current":
        current = current[:-1]
    elif kind == "falling Vgs":
        vgs = vgs[::-1]
    elif kind == "stops short of 0 V":
        vgs, current = vgs[:zero - 5], current[:zero - 5]
    elif kind == "no current at 0 V":
        current[zero] = 0.0
    return vgs, current


@pytest.mark.parametrize("kind, message", [
    ("not a number", "not a rising Vgs"), ("short current", "not a rising Vgs"),
    ("falling Vgs", "not a rising Vgs"), ("stops short of 0 V", "no point at Vgs 0 V"),
    ("no current at 0 V", "no channel current")])
def test_garbled_sweep_fails_the_fit(kind, message):
    with pytest.raises(monitor.MonitorError, match=message):
        monitor.fit(*garble(kind), WIDTH)


def test_missing_bias_fails_the_figures():
    device = monitor.Device("floor", WIDTH, 0.15, "cell")
    sweeps = {(device.name, bias): sweep
              for (_, bias), sweep in monitor.read_sweeps(SWEEPS / "floor.csv").items()}
    monitor.figures(device, sweeps, 1.6, 1e-18)
    del sweeps[(device.name, "low")]
    with pytest.raises(monitor.MonitorError, match="no low sweep"):
        monitor.figures(device, sweeps, 1.6, 1e-18)


def test_sweep_short_of_one_nanoampere_fails():
    vgs, current, _ = exponential(1e-17)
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

    # SS of the source current from two points 50 mV apart in the middle of the low-bias window
    first, last = fits["low"].window
    middle = (first + last) / 2
    one, two = (int(np.argmin(np.abs(low[0] - middle + shift))) for shift in (0.025, -0.025))
    current = np.abs(low[1])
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
