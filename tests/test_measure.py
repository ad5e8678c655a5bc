# ==============================================================================
# test_measure.py           known-answer tests of the waveform measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TANK = CASES / "tank.txt"
TANK_NAMES = ["v(tankp)", "v(tankn)", "i(vsupply)"]

F_DCO = 4.0e9
F_REF = 125e6
T_DCO = 1 / F_DCO


# ==============================================================================
# Signals
# ==============================================================================

def uneven_time(stop, step, seed=1):
    """Time axis from 0 to stop with steps spread from 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def square(time, period, duty, edge):
    """Trapezoidal 0/1 wave with 50% points at n*period and n*period + duty*period."""
    phase = np.mod(time, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - duty * period + edge / 2) / edge, 0, 1)
    wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return rise - fall + wrap


def dco_edges(cycles, delay=0.0, frequency=F_DCO):
    return np.arange(cycles) / frequency + delay


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def tank_lines():
    return TANK.read_text().splitlines()


# ==============================================================================
# Reading wrdata files
# ==============================================================================

def test_read_ngspice_case():
    data = measure.read_wrdata(TANK, TANK_NAMES)
    assert set(data) == {"time", *TANK_NAMES}
    assert data["time"].size == 91
    assert data["time"][0] == 0.0
    assert data["v(tankp)"][0] == pytest.approx(2.2)
    assert data["v(tankn)"][0] == pytest.approx(1.4)
    assert data["i(vsupply)"][0] == pytest.approx(-0.01)


def test_read_header_and_single_scale(tmp_path):
    rows = [line.split() for line in tank_lines()]
    paired = ["time v(tankp) time v(tankn) time i(vsupply)"] + tank_lines()
    single = ["time tankp tankn i(vsupply)"] + [" ".join(row[0::2][:1] + row[1::2]) for row in rows]
    reference = measure.read_wrdata(TANK, TANK_NAMES)
    for lines in (paired, single, single[1:]):
        data = measure.read_wrdata(write_lines(tmp_path / "case.txt", lines), TANK_NAMES)
        for name in ["time"] + TANK_NAMES:
            np.testing.assert_array_equal(data[name], reference[name])


def test_read_header_with_other_names_raises(tmp_path):
    lines = ["time v(tankn) time v(tankp) time i(vsupply)"] + tank_lines()
    with pytest.raises(ValueError, match="header"):
        measure.read_wrdata(write_lines(tmp_path / "case.txt", lines), TANK_NAMES)


def test_read_wrong_vector_count_raises():
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(TANK, TANK_NAMES[:2])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", TANK_NAMES)


@pytest.mark.parametrize("damage, message", [
    ("text",      "does not parse"),
    ("truncated", "columns"),
    ("empty",     "columns"),
    ("backwards", "not strictly increasing"),
    ("repeated",  "not strictly increasing"),
    ("scales",    "differs"),
    ("nan",       "NaN"),
])
def test_read_garbled_file_raises(tmp_path, damage, message):
    lines = tank_lines()
    row = lines[40].split()
    if damage == "text":
        row[3] = "1.2e-0x"
        lines[40] = " ".join(row)
    elif damage == "truncated":
        lines[40] = " ".join(row[:5])
    elif damage == "empty":
        lines[40] = ""
    elif damage == "backwards":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "repeated":
        lines[41] = lines[40]
    elif damage == "scales":
        row[2] = "9.99e-10"
        lines[40] = " ".join(row)
    elif damage == "nan":
        row[1] = "nan"
        lines[40] = " ".join(row)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write_lines(tmp_path / "case.txt", lines), TANK_NAMES)


@pytest.mark.parametrize("lines", [[], ["0 1 0 2 0 3"]])
def test_read_short_file_raises(tmp_path, lines):
    with pytest.raises(ValueError, match="data rows"):
        measure.read_wrdata(write_lines(tmp_path / "case.txt", lines), TANK_NAMES)


# ==============================================================================
# ngspice measures
# ==============================================================================

LOG = """
Error: measure  tbad  trig(TARG) : out of interval
 .meas tran tbad trig v(a) val=0 rise=2 targ v(a) val=0 rise=300 failed!

tper                =  2.500000e-10 targ=  7.499988e-10 trig=  4.999988e-10
vavg                =  1.316871e-03 from=  5.000000e-10 to=  1.501400e-09
vavg                =  1.400000e-03 from=  5.000000e-10 to=  1.501400e-09
"""


def test_read_measures():
    values = measure.read_measures(LOG, ["tper", "vavg"])
    assert values == {"tper": 2.5e-10, "vavg": 1.4e-3}


@pytest.mark.parametrize("name, message", [("tbad", "failed"), ("tmissing", "not found")])
def test_read_measures_failed_or_missing_raises(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_measures(LOG, ["tper", name])


# ==============================================================================
# Crossings and frequency
# ==============================================================================

def test_square_wave_rise_and_fall():
    period, duty = 8e-9, 0.3
    time = uneven_time(80e-9, 10e-12)
    value = square(time, period, duty, 100e-12)
    rise = measure.crossings(time, value, 0.5, "rise", window=(1e-9, 79e-9))
    fall = measure.crossings(time, value, 0.5, "fall", window=(1e-9, 79e-9))
    np.testing.assert_allclose(rise, period * np.arange(1, 10), rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall, period * (np.arange(0, 10) + duty), rtol=0, atol=1e-16)
    np.testing.assert_allclose(fall[1:] - rise, duty * period, rtol=0, atol=1e-16)


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_wrong_edge_raises(edge):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="edge must be"):
        measure.crossings(time, np.sin(2 * np.pi * F_DCO * time), 0.0, edge)


def test_crossings_no_edge_in_window_raises():
    time = uneven_time(20e-9, 10e-12)
    value = square(time, 8e-9, 0.3, 100e-12)
    with pytest.raises(ValueError, match="0 rise crossings"):
        measure.crossings(time, value, 0.5, "rise", window=(3e-9, 7e-9))
    assert measure.crossings(time, value, 0.5, "rise", window=(3e-9, 7e-9), minimum=0).size == 0


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 21e-9), (6e-9, 6e-9)])
def test_crossings_window_outside_data_raises(window):
    time = uneven_time(20e-9, 10e-12)
    with pytest.raises(ValueError, match="window"):
        measure.crossings(time, square(time, 8e-9, 0.3, 100e-12), 0.5, "rise", window)


def test_window_overhang_below_one_step():
    time = uneven_time(20e-9, 10e-12)
    time[0] = 1e-14
    value = square(time, 8e-9, 0.3, 100e-12)
    assert time[0] > 0
    rise = measure.crossings(time, value, 0.5, "rise", window=(0.0, time[-1] + 5e-12))
    np.testing.assert_allclose(rise, [8e-9, 16e-9], rtol=0, atol=1e-16)
    current = np.full(time.size, 10e-3)
    assert measure.mean_power(time, current, 1.8, window=(0.0, 20e-9)) == pytest.approx(18e-3)


def test_crossings_bad_time_axis_raises():
    time = uneven_time(2e-9, 10e-12)
    value = np.sin(2 * np.pi * F_DCO * time)
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.crossings(time[::-1], value, 0.0, "rise")
    with pytest.raises(ValueError, match="points"):
        measure.crossings(time[:-1], value, 0.0, "rise")


def test_differential_crossings():
    time = uneven_time(5e-9, 5e-12)
    swing = 0.4 * np.sin(2 * np.pi * F_DCO * time + 1.0)
    rise = measure.differential_crossings(time, 1.8 + swing, 1.8 - swing)
    first = (2 * np.pi - 1.0) / (2 * np.pi) * T_DCO
    np.testing.assert_allclose(rise, first + T_DCO * np.arange(rise.size), rtol=0, atol=1e-14)
    swapped = measure.differential_crossings(time, 1.8 - swing, 1.8 + swing)
    assert swapped[0] == pytest.approx(first - T_DCO / 2, abs=1e-14)


def test_cubic_crossings_of_a_distorted_sine():
    # a tank-like wave with a third harmonic, sampled at uneven 5 ps steps
    time = uneven_time(5e-9, 5e-12, seed=7)
    omega = 2 * np.pi * F_DCO

    def wave(at):
        return 0.4 * np.sin(omega * at) + 0.03 * np.sin(3 * omega * at + 0.5)

    exact = []
    for cycle in range(1, 19):
        guess = cycle * T_DCO
        for _ in range(20):
            slope = 0.4 * omega * np.cos(omega * guess) + 0.09 * omega * np.cos(3 * omega * guess + 0.5)
            guess -= wave(guess) / slope
        exact.append(guess)
    exact = np.array(exact)
    cubic = measure.cubic_crossings(time, wave(time), 0.0, "rise", window=(0.9 * T_DCO, 18.1 * T_DCO))
    linear = measure.crossings(time, wave(time), 0.0, "rise", window=(0.9 * T_DCO, 18.1 * T_DCO))
    assert cubic.size == exact.size
    # linear interpolation errs by up to 41 fs here, the cubic by 1.3 fs
    assert np.max(np.abs(cubic - exact)) < 2e-15
    assert np.max(np.abs(linear - exact)) > 20e-15
    falling = measure.cubic_crossings(time, wave(time), 0.0, "fall", window=(T_DCO, 2 * T_DCO))
    assert falling[0] == pytest.approx(exact[0] + T_DCO / 2, abs=0.5e-12)
    plus = measure.differential_crossings(time, 1.1 + wave(time) / 2, 1.1 - wave(time) / 2, cubic=True,
                                          window=(0.9 * T_DCO, 18.1 * T_DCO))
    np.testing.assert_allclose(plus, exact, rtol=0, atol=2e-15)


def test_cubic_crossings_too_few_or_bad_edge_raise():
    time = uneven_time(1e-9, 5e-12)
    value = np.sin(2 * np.pi * F_DCO * time)
    with pytest.raises(ValueError, match="at least 10"):
        measure.cubic_crossings(time, value, 0.0, "rise", minimum=10)
    with pytest.raises(ValueError, match="edge"):
        measure.cubic_crossings(time, value, 0.0, "up")


def test_pulse_centres_and_widths():
    time = uneven_time(40e-9, 5e-12, seed=3)
    centre = 8e-9 * np.arange(6) + 1e-9
    value = sum(np.interp(time, c + np.array([-25e-12, -5e-12, 5e-12, 25e-12]), [0, 1.8, 1.8, 0])
                for c in centre)
    found, width = measure.pulses(time, value, 0.9, window=(0.5e-9, 40e-9))
    np.testing.assert_allclose(found, centre[:5], rtol=0, atol=1e-16)
    np.testing.assert_allclose(width, 30e-12, rtol=0, atol=1e-16)
    found, _ = measure.pulses(time, value, 0.9, window=(1e-9, 40e-9))
    np.testing.assert_allclose(found, centre[1:5], rtol=0, atol=1e-16)
    low, _ = measure.pulses(time, -value, -0.9, window=(0.5e-9, 40e-9))
    np.testing.assert_allclose(low[:4], centre[:4] + 4e-9, rtol=0, atol=1e-16)
    with pytest.raises(ValueError, match="0 whole pulses"):
        measure.pulses(time, value, 0.9, window=(2e-9, 8.5e-9))


def test_mean_frequency_of_uneven_sine():
    time = uneven_time(50e-9, 5e-12)
    value = np.sin(2 * np.pi * F_DCO * time + 0.3)
    rise = measure.crossings(time, value, 0.0, "rise")
    frequency = measure.mean_frequency(rise, window=(5e-9, 45e-9))
    assert frequency == pytest.approx(F_DCO, rel=1e-6)
    np.testing.assert_allclose(measure.periods(rise, window=(5e-9, 45e-9)), T_DCO, rtol=1e-4)


def test_mean_frequency_of_ngspice_case():
    data = measure.read_wrdata(TANK, TANK_NAMES)
    rise = measure.differential_crossings(data["time"], data["v(tankp)"], data["v(tankn)"])
    assert rise.size == 3
    assert measure.mean_frequency(rise) == pytest.approx(F_DCO, rel=1e-5)


def test_mean_frequency_window_outside_crossings_raises():
    rise = dco_edges(100)
    with pytest.raises(ValueError, match="outside"):
        measure.mean_frequency(rise, window=(0, 40e-9))
    with pytest.raises(ValueError, match="1 crossings"):
        measure.mean_frequency(rise, window=(10e-9, 10.1e-9))


# ==============================================================================
# Phase and timing error
# ==============================================================================

def reference_edges(count, first=2):
    return (first + 32 * np.arange(count)) * T_DCO


@pytest.mark.parametrize("delay, expected", [(5e-12, 5e-12), (-5e-12, -5e-12),
                                             (T_DCO - 5e-12, -5e-12)])
def test_phase_error_sign_and_wrap(delay, expected):
    error = measure.phase_error(dco_edges(400, delay), reference_edges(10), T_DCO)
    np.testing.assert_allclose(error, expected, rtol=0, atol=1e-16)


def test_phase_error_offset():
    error = measure.phase_error(dco_edges(400, 5e-12), reference_edges(10), T_DCO, offset=8e-12)
    np.testing.assert_allclose(error, -3e-12, rtol=0, atol=1e-16)


def test_phase_error_reference_beyond_dco_raises():
    with pytest.raises(ValueError, match="beyond"):
        measure.phase_error(dco_edges(100), reference_edges(10), T_DCO)


def test_phase_error_missing_crossings_raise():
    edges = dco_edges(400)
    gap = (edges < 60 * T_DCO) | (edges > 70 * T_DCO)
    with pytest.raises(ValueError, match="within a period"):
        measure.phase_error(edges[gap], reference_edges(10), T_DCO)


def test_tie_of_modulated_clock():
    edges = dco_edges(640)
    jitter = 1e-12 * np.sin(2 * np.pi * F_REF * edges) + 7e-12
    error = measure.tie(edges + jitter, F_DCO)
    np.testing.assert_allclose(error, jitter - jitter.mean(), rtol=0, atol=1e-18)
    late = edges.copy()
    late[100] += 2e-12
    assert measure.tie(late, F_DCO)[100] > 1.9e-12


def test_tie_against_fixed_and_fitted_frequency():
    edges = dco_edges(640, frequency=F_DCO * (1 + 100e-6))
    fixed = measure.tie(edges, F_DCO)
    slope = np.polyfit(np.arange(edges.size), fixed, 1)[0]
    assert slope == pytest.approx(1 / (F_DCO * (1 + 100e-6)) - T_DCO, rel=1e-6)
    fitted, frequency = measure.tie_best_fit(edges)
    assert frequency == pytest.approx(F_DCO * (1 + 100e-6), rel=1e-12)
    assert np.max(np.abs(fitted)) < 1e-18


def test_tie_missing_crossing_raises():
    edges = np.delete(dco_edges(100), 50)
    with pytest.raises(ValueError, match="missing or doubled"):
        measure.tie(edges, F_DCO)
    with pytest.raises(ValueError, match="missing or doubled"):
        measure.tie_best_fit(edges)


# ==============================================================================
# Reference spur
# ==============================================================================

def test_spur_of_sawtooth_tie():
    cycle = np.arange(32 * 20)
    sawtooth = 2.5e-12 * (np.mod(cycle, 32) / 32 - 0.5)
    harmonic, level = measure.spur_dbc(sawtooth, F_DCO, F_REF)
    assert harmonic == 1
    assert level == pytest.approx(-40.0, abs=0.5)


def test_spur_of_sinusoidal_pm():
    cycle = np.arange(32 * 20 + 7)
    phi = 0.02 * np.sin(2 * np.pi * cycle / 32 + 0.4)
    harmonic, level = measure.spur_dbc(phi / (2 * np.pi * F_DCO), F_DCO, F_REF)
    assert (harmonic, level) == (1, pytest.approx(-40.0, abs=0.05))


def test_spur_ignores_frequency_offset():
    cycle = np.arange(32 * 20)
    phi = 0.02 * np.sin(2 * np.pi * cycle / 32) + 1e-3 * cycle + 0.5
    levels = measure.spur_levels(phi / (2 * np.pi * F_DCO), F_DCO, F_REF, harmonics=(1,))
    assert levels[1] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("first, second, expected", [(0.02, 0.01, 1), (0.01, 0.02, 2)])
def test_spur_picks_larger_harmonic(first, second, expected):
    cycle = np.arange(32 * 20)
    phi = first * np.sin(2 * np.pi * cycle / 32) + second * np.cos(4 * np.pi * cycle / 32)
    levels = measure.spur_levels(phi / (2 * np.pi * F_DCO), F_DCO, F_REF, harmonics=(1, 2))
    assert levels[1] == pytest.approx(20 * math.log10(first / 2), abs=0.05)
    assert levels[2] == pytest.approx(20 * math.log10(second / 2), abs=0.05)
    harmonic, level = measure.spur_dbc(phi / (2 * np.pi * F_DCO), F_DCO, F_REF, harmonics=(1, 2))
    assert (harmonic, level) == (expected, pytest.approx(-40.0, abs=0.05))


@pytest.mark.parametrize("samples, harmonics, message", [
    (31,  (1,),  "one reference period"),
    (640, (16,), "harmonic"),
    (640, (0,),  "harmonic"),
])
def test_spur_bad_request_raises(samples, harmonics, message):
    tie = 1e-12 * np.sin(2 * np.pi * np.arange(samples) / 32)
    with pytest.raises(ValueError, match=message):
        measure.spur_levels(tie, F_DCO, F_REF, harmonics)


# ==============================================================================
# Power and amplitude
# ==============================================================================

def test_power_of_constant_supply():
    time = uneven_time(10e-9, 10e-12)
    assert measure.mean_power(time, np.full(time.size, 10e-3), 1.8) == pytest.approx(18e-3, rel=1e-12)


def test_power_of_ngspice_case():
    data = measure.read_wrdata(TANK, TANK_NAMES)
    power = measure.mean_power(data["time"], -data["i(vsupply)"], 1.8)
    assert power == pytest.approx(18e-3, rel=1e-6)


def test_power_weights_uneven_steps():
    time = np.concatenate((np.linspace(0, 5e-9, 501), np.linspace(5e-9, 10e-9, 6)[1:]))
    current = 20e-3 * time / 10e-9
    assert np.mean(current) * 1.8 < 12e-3
    assert measure.mean_power(time, current, 1.8) == pytest.approx(18e-3, rel=1e-12)


def test_power_window_and_supply_waveform():
    time = uneven_time(10e-9, 10e-12)
    current = np.where(time < 5e-9, 0.0, 10e-3)
    assert measure.mean_power(time, current, 1.8, window=(6e-9, 9e-9)) == pytest.approx(18e-3)
    assert measure.mean_power(time, current, 1.8, window=(1e-9, 4e-9)) == 0.0
    supply = np.full(time.size, 1.71)
    assert measure.mean_power(time, current, supply, (6e-9, 9e-9)) == pytest.approx(17.1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.mean_power(time, current, 1.8, window=(6e-9, 11e-9))


def test_amplitude_of_differential_sine():
    time = uneven_time(20e-9, 5e-12)
    swing = 0.3 * np.sin(2 * np.pi * F_DCO * time)
    assert measure.amplitude(time, 2 * swing, window=(1e-9, 19e-9)) == pytest.approx(0.6, rel=3e-3)


def test_amplitude_of_ngspice_case():
    data = measure.read_wrdata(TANK, TANK_NAMES)
    vdiff = data["v(tankp)"] - data["v(tankn)"]
    assert measure.amplitude(data["time"], vdiff) == pytest.approx(0.8, rel=5e-3)


def test_amplitude_without_whole_cycle_raises():
    time = uneven_time(20e-9, 5e-12)
    with pytest.raises(ValueError, match="rise crossings"):
        measure.amplitude(time, np.sin(2 * np.pi * F_DCO * time), window=(1e-9, 1.2e-9))


# ==============================================================================
# Lock and injection
# ==============================================================================

def settled_errors():
    errors = 3.0 * np.sin(np.arange(60))
    errors[:10] = 40.0
    errors[30] = -12.0
    return errors


def test_lock_verdict_holds():
    verdict = measure.lock_verdict(settled_errors(), F_DCO * (1 + 5e-6), F_DCO, True)
    assert verdict["lock"] is True
    assert verdict["worst_phase_ps"] == -12.0
    assert verdict["worst_cycle"] == 30
    assert verdict["frequency_ppm"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("change", ["phase", "frequency", "asserted"])
def test_lock_verdict_fails(change):
    errors = settled_errors()
    frequency, asserted = F_DCO * (1 - 5e-6), True
    if change == "phase":
        errors[45] = 12.6
    elif change == "frequency":
        frequency = F_DCO * (1 - 11e-6)
    else:
        asserted = False
    assert measure.lock_verdict(errors, frequency, F_DCO, asserted)["lock"] is False


def test_lock_verdict_short_or_unknown_raises():
    with pytest.raises(ValueError, match="last 50"):
        measure.lock_verdict(np.zeros(49), F_DCO, F_DCO, True)
    with pytest.raises(ValueError, match="lock flag"):
        measure.lock_verdict(np.zeros(50), F_DCO, F_DCO, None)


def steady_phase(beta, drift, offset, cycles=400):
    """Phase error just before the pulse after cycles of drift and correction."""
    phi = 0.0
    for _ in range(cycles):
        phi += drift
        before = phi
        phi -= beta * phi
    return before + offset


def test_beta_from_steady_state():
    drift = measure.drift_per_cycle(F_DCO * (1 + 200e-6), F_REF)
    assert drift == pytest.approx(2 * np.pi * 32 * 200e-6)
    plus = steady_phase(0.32, drift, 0.05)
    minus = steady_phase(0.32, -drift, 0.05)
    beta, offset = measure.beta_from_steady_state(plus, minus, drift, -drift)
    assert beta == pytest.approx(0.32, rel=1e-9)
    assert offset == pytest.approx(0.05, rel=1e-9)
    assert measure.injection_bandwidth(beta, F_REF) == pytest.approx(7.67e6, rel=1e-3)


def test_beta_from_phase_errors_of_crossings():
    runs = []
    for sign in (1, -1):
        drift = sign * measure.drift_per_cycle(F_DCO * (1 + 200e-6), F_REF) / (2 * np.pi * F_DCO)
        lead = steady_phase(0.32, drift, 2e-12)
        pulse = reference_edges(10, first=20)
        dco = np.concatenate([centre - lead + T_DCO * np.arange(-16, 16) for centre in pulse])
        runs.append((-np.mean(measure.phase_error(dco, pulse, T_DCO)), drift))
    beta, offset = measure.beta_from_steady_state(runs[0][0], runs[1][0], runs[0][1], runs[1][1])
    assert beta == pytest.approx(0.32, rel=1e-6)
    assert offset == pytest.approx(2e-12, rel=1e-6)


def test_beta_bad_inputs_raise():
    with pytest.raises(ValueError, match="drift_plus must be positive"):
        measure.beta_from_steady_state(-0.1, 0.1, -0.02, 0.02)
    with pytest.raises(ValueError, match="negative"):
        measure.beta_from_steady_state(-0.1, 0.1, 0.02, -0.02)
    with pytest.raises(ValueError, match="equal phase"):
        measure.beta_from_steady_state(0.1, 0.1, 0.02, -0.02)
    with pytest.raises(ValueError, match="outside"):
        measure.injection_bandwidth(1.2, F_REF)


# ==============================================================================
# Worst case
# ==============================================================================

@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (1, 3.0)),
                                              ([3.0, 1.0, 2.0], (0, 3.0)),
                                              ([1.0, 2.0, 3.0], (2, 3.0))])
def test_worst_in_any_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_by_magnitude_and_mapping():
    assert measure.worst([2.0, -3.0, 1.0], key=abs) == (1, -3.0)
    assert measure.worst([-2.0, 3.0, 1.0], key=abs) == (1, 3.0)
    assert measure.worst({1: -52.0, 2: -47.0}) == (2, -47.0)
    assert measure.worst({1: -47.0, 2: -52.0}) == (1, -47.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], {}])
def test_worst_without_values_raises(values):
    with pytest.raises(ValueError):
        measure.worst(values)
