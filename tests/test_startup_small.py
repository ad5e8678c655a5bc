# ==============================================================================
# test_startup_small.py     known answers of the start-up phase model
# ==============================================================================
import math

import pytest

from model.startup_small import StartupSmall, wrap

BAND, FINE, GAIN = 28, 32, 8


def tuned(ratio=1.0, offset_hz=0.0, **parameters):
    """Model whose reference puts the tank at 32 fREF ratio + offset_hz at BAND, FINE, GAIN."""
    tank = {name: value for name, value in parameters.items() if name != "divider_phase_ns"}
    free = StartupSmall(**tank).frequency(BAND, FINE, GAIN)
    return StartupSmall(fref_hz=(free - offset_hz) / (32 * ratio), **parameters)


def centred(frequency_hz, **parameters):
    """Model at fREF 125 MHz whose band capacitance puts the tank on frequency_hz at BAND, FINE, GAIN."""
    probe = StartupSmall(**parameters)
    band_hz = frequency_hz + probe.fine_range(GAIN) * (probe.fixed_pull + FINE / 63)
    capacitance = 1.0 / ((2 * math.pi * band_hz) ** 2 * probe.inductance_h)
    return StartupSmall(c_fixed_f=capacitance - BAND * probe.c_unit_f, **parameters)


def run(model, cycles, trim=8, inj_en=0, div_rst=0):
    return [model.logic_cycle(BAND, FINE, GAIN, trim, inj_en, div_rst) for _ in range(cycles)]


def divider_ns(model, count):
    """divider_phase_ns that puts the continuous count at t = 0 on count."""
    return count / (32 * model.fref_hz) * 1e9


# ------------------------------------------------------------------------------
# Divider count against frequency
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("eps, step", [(1 / 64, 1), (-1 / 32, -2)])
def test_count_advances_by_64_eps(eps, step):
    probe = tuned(1 + eps)
    model = tuned(1 + eps, divider_phase_ns=divider_ns(probe, 10.5))
    counts = [count for _, count in run(model, 40)]
    assert counts == [(10 + step * cycle) % 32 for cycle in range(1, 41)]


def test_early_comes_from_the_first_edge():
    # the count is 15.9 at the first strobe and 16.4 at the second
    probe = tuned(1 + 1 / 64)
    model = tuned(1 + 1 / 64, divider_phase_ns=divider_ns(probe, 15.9))
    assert [early for early, _ in run(model, 2)] == [True, False]


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wrap_ps, trim, expected", [
    (-3, 8, True), (3, 8, False),
    (3, 10, True), (3, 6, False),
    (-3, 6, False), (-3, 10, True),
])
def test_strobe_against_the_divider_wrap(wrap_ps, trim, expected):
    # div32r rises wrap_ps after the strobe at the centre trim
    probe = tuned()
    period_ns = 1e9 / probe.fref_hz
    phase_ns = period_ns - (100 + wrap_ps) * 1e-3
    model = tuned(strobe_ps=100, divider_phase_ns=phase_ns)
    assert [early for early, _ in run(model, 5, trim=trim)] == [expected] * 5


@pytest.mark.parametrize("strobe_ps, inj_en, expected", [
    (5, 0, True), (5, 1, False),
    (-5, 0, True), (-5, 1, True),
])
def test_strobe_after_the_edge_sees_the_pulse(strobe_ps, inj_en, expected):
    # the pulse moves a tank 0.1 cycle early by 8 ps, across a wrap 3 ps before the strobe
    probe = tuned()
    phase_ns = divider_ns(probe, 32.012 if strobe_ps > 0 else 0.012) - strobe_ps * 1e-3
    model = tuned(tank_phase=0.1, beta=0.32, strobe_ps=strobe_ps, divider_phase_ns=phase_ns)
    assert model.logic_cycle(BAND, FINE, GAIN, 8, inj_en, 0)[0] == expected


def test_strobe_offset_by_trim():
    model = StartupSmall(strobe_ps=30, null_ps=20, trim_step_ps=1.65)
    assert model.offset_ps(8) == pytest.approx(10.0)
    assert model.offset_ps(10) == pytest.approx(13.3)
    assert model.offset_ps(2) == pytest.approx(0.1)


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.32, 0.45])
def test_phase_step_decays_by_beta(beta):
    model = tuned(beta=beta, tank_phase=0.1)
    run(model, 5, inj_en=1)
    expected = [model.to_ps(0.1 * (1 - beta) ** k) for k in range(10)]
    assert model.history == pytest.approx(expected, rel=1e-9)
    assert model.to_ps(0.1) == pytest.approx(0.1 / (32 * model.fref_hz) * 1e12)


def test_phase_step_holds_without_injection():
    model = tuned(tank_phase=0.1)
    run(model, 5)
    assert model.history == pytest.approx([model.to_ps(0.1)] * 10, rel=1e-9)


@pytest.mark.parametrize("strobe_ps, expected", [(7, False), (13, True)])
def test_held_crossing_sits_at_the_null(strobe_ps, expected):
    model = tuned(null_ps=10, strobe_ps=strobe_ps)
    earlies = run(model, 60, inj_en=1)
    tank_period_ps = 1e12 / (32 * model.fref_hz)
    assert model.history[-1] == pytest.approx(0.0, abs=1e-9)
    assert -wrap(model.theta) * tank_period_ps == pytest.approx(10.0, abs=1e-9)
    assert [early for early, _ in earlies[-10:]] == [expected] * 10


@pytest.mark.parametrize("null_ps", [0, 10])
@pytest.mark.parametrize("offset_hz, held_ps", [(400e3, 2.5), (-400e3, -2.5)])
def test_frequency_error_held_by_beta(null_ps, offset_hz, held_ps):
    # 400 kHz at fREF 125 MHz drifts 0.8 ps a reference cycle, held where 0.32 x 2.5 ps makes it up
    model = centred(4e9 + offset_hz, beta=0.32, null_ps=null_ps)
    run(model, 60, inj_en=1)
    assert model.history[-1] == pytest.approx(held_ps, abs=1e-9)


# ------------------------------------------------------------------------------
# Frequency map
# ------------------------------------------------------------------------------

def test_band_frequency_known_answer():
    c_fixed = 1.0 / ((2 * math.pi * 4e9) ** 2 * 1e-9)
    model = StartupSmall(inductance_h=1e-9, c_fixed_f=c_fixed, c_unit_f=0.75 * c_fixed)
    assert model.band_frequency(0) == pytest.approx(4e9, rel=1e-12)
    assert model.band_frequency(4) == pytest.approx(2e9, rel=1e-12)


def test_default_span():
    model = StartupSmall()
    assert model.band_frequency(0) == pytest.approx(4.38e9, abs=5e6)
    assert model.band_frequency(63) == pytest.approx(3.64e9, abs=5e6)


def test_band_and_fine_lower_the_frequency():
    model = StartupSmall()
    bands = [model.frequency(band, FINE, GAIN) for band in range(64)]
    fines = [model.frequency(BAND, fine, GAIN) for fine in range(65)]
    assert all(a > b for a, b in zip(bands, bands[1:]))
    assert all(a > b for a, b in zip(fines, fines[1:]))
    assert fines[0] - fines[1] == pytest.approx(25e6 / 63, rel=1e-6)


def test_band_step_grows_with_frequency():
    # df/dC = -2 pi^2 L f^3
    model = StartupSmall()
    steps = [model.band_frequency(band) - model.band_frequency(band + 1) for band in range(63)]
    assert all(a > b for a, b in zip(steps, steps[1:]))
    middle = [(model.band_frequency(band) + model.band_frequency(band + 1)) / 2 for band in (0, 62)]
    assert steps[0] / steps[62] == pytest.approx((middle[0] / middle[1]) ** 3, rel=1e-3)


def test_gain_widens_the_fine_range_and_moves_the_band():
    model = StartupSmall()
    assert [model.fine_range(gain) for gain in (0, 8, 15)] == pytest.approx([25e6 * 9 / 17, 25e6, 25e6 * 24 / 17])
    for gain in (0, 8, 15):
        span = model.frequency(BAND, 64, gain) - model.frequency(BAND, 0, gain)
        assert span == pytest.approx(-model.fine_range(gain) * 64 / 63, rel=1e-6)
    shift = model.frequency(BAND, 0, 15) - model.frequency(BAND, 0, 0)
    assert shift == pytest.approx(-1.3 * 25e6 * (24 - 9) / 17, rel=1e-6)


def test_fine_range_follows_the_tail_units():
    model = StartupSmall(gain_offset=2, fine_range_hz=20e6)
    assert [model.fine_range(gain) for gain in (0, 8, 15)] == pytest.approx([4e6, 20e6, 34e6])


def at_band_20_fine_40(offset_hz=0.0):
    """Model whose 32 fREF lies offset_hz above band 20 at fine 40, gain 8."""
    frequency = StartupSmall().frequency(20, 40, 8)
    return StartupSmall(fref_hz=(frequency + offset_hz) / 32)


def test_ideal_fine_known_answers():
    model = at_band_20_fine_40()
    assert model.ideal_fine(20, 8) == pytest.approx(40.0, abs=1e-9)
    # R4 = R8 13/17, so 63 (1.3 (1 - 13/17) + 40/63) 17/13 = 77.5077
    assert model.ideal_fine(20, 4) == pytest.approx(77.50769230769, abs=1e-9)
    step = model.band_frequency(20) - model.band_frequency(21)
    assert model.ideal_fine(21, 8) == pytest.approx(40.0 - 63 * step / 25e6, abs=1e-9)
    for gain in (0, 4, 15):
        fine = model.ideal_fine(20, gain)
        assert model.frequency(20, fine, gain) == pytest.approx(32 * model.fref_hz, rel=1e-12)


@pytest.mark.parametrize("offset_hz, fine, gain, expected", [
    (-1e3, 40, 8, 20), (1e3, 40, 8, 19),
    (-1e3, 0, 8, 21), (-1e3, 64, 8, 19),
    (-1e3, 40, 15, 18),
])
def test_bracketing_band(offset_hz, fine, gain, expected):
    model = at_band_20_fine_40(offset_hz)
    band = model.bracketing_band(gain, fine)
    assert band == expected
    assert model.frequency(band, fine, gain) >= 32 * model.fref_hz > model.frequency(band + 1, fine, gain)


def test_no_bracketing_band_outside_the_span():
    top = StartupSmall()
    above = StartupSmall(fref_hz=(top.frequency(0, 0, 8) + 1e3) / 32)
    below = StartupSmall(fref_hz=(top.frequency(63, 64, 8) - 1e3) / 32)
    assert above.bracketing_band(8, 0) is None
    assert below.bracketing_band(8, 64) is None


# ------------------------------------------------------------------------------
# Divider reset and release
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tank_phase, parity, released", [(0.3, 0, 30), (1.3, 1, 31)])
def test_release_removes_the_divider_phase(tank_phase, parity, released):
    probe = tuned()
    before = set()
    for step in range(17):
        model = tuned(tank_phase=tank_phase, divider_phase_ns=0.06 + step * 0.48)
        running = run(model, 3)
        held = run(model, 4, div_rst=1)
        after = run(model, 4)

        # free count follows divider_phase_ns, then reset and release
        assert running[0][1] == math.floor((0.06 + step * 0.48) * 1e-9 * 32 * probe.fref_hz) % 32
        before.add(running[0][1])
        assert held == [(False, parity)] * 4
        assert [count for _, count in after] == [released] * 4
        assert min(released, 32 - released) <= 2

    # every starting count was seen before the release
    assert len(before) == 17


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_starts_at_drift_start():
    start = 100 * 16e-9
    model = StartupSmall(drift_start_s=start, drift_rate_hz_s=1e12)
    base = model.frequency(BAND, FINE, GAIN)
    seen = []
    for _ in range(150):
        seen.append((model.time, model.frequency(BAND, FINE, GAIN)))
        theta = model.theta
        run(model, 1)
        assert model.theta - theta == pytest.approx(seen[-1][1] * 2 / model.fref_hz, rel=1e-12)
    assert [frequency for _, frequency in seen[:100]] == [base] * 100
    for time, frequency in seen[101:]:
        assert frequency - base == pytest.approx(1e12 * (time - start), rel=1e-6)
    assert seen[-1][1] - base == pytest.approx(1e12 * 49 * 16e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad parameters and codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameters, name", [
    ({"beta": 0}, "beta"), ({"beta": 1.2}, "beta"), ({"beta": None}, "beta"),
    ({"fref_hz": -125e6}, "fref_hz"), ({"inductance_h": 0}, "inductance_h"),
    ({"c_unit_f": -1e-15}, "c_unit_f"), ({"gain_offset": -6}, "gain_offset"),
    ({"divider_phase_ns": 9}, "divider_phase_ns"), ({"betta": 0.3}, "betta"),
    ({"null_ps": float("nan")}, "null_ps"), ({"trim_centre": 7.5}, "trim_centre"),
])
def test_bad_parameter_names_itself(parameters, name):
    with pytest.raises(ValueError, match=name):
        StartupSmall(**parameters)


@pytest.mark.parametrize("codes, name", [
    ((64, 32, 8, 8, 1, 0), "band"), ((28, 65, 8, 8, 1, 0), "fine"),
    ((28, 32, 16, 8, 1, 0), "gain"), ((28, 32, 8, 8.5, 1, 0), "trim"),
    ((28, 32, 8, 8, 2, 0), "inj_en"), ((28, 32, 8, 8, 1, None), "div_rst"),
])
def test_bad_code_names_itself(codes, name):
    with pytest.raises(ValueError, match=name):
        StartupSmall().logic_cycle(*codes)


def test_fine_range_follows_frequency_when_asked():
    flat = StartupSmall()
    scaled = StartupSmall(range_exponent=1.0)
    for band in (0, 63):
        ratio = scaled.band_frequency(band) / (32 * scaled.fref_hz)
        assert scaled.fine_range(8, band) == pytest.approx(25e6 * ratio, rel=1e-12)
        assert flat.fine_range(8, band) == pytest.approx(25e6, rel=1e-12)
    assert scaled.fine_range(8, 0) > scaled.fine_range(8, 63)
    # the ideal code is read against the scaled range
    band = 20
    code = scaled.ideal_fine(band, 8)
    assert scaled.frequency(band, 0, 8) - code / 63 * scaled.fine_range(8, band) == \
        pytest.approx(32 * scaled.fref_hz, abs=1.0)
