# ==============================================================================
# test_tap_reg.py           known-answer tests of the centre-tap figures
# ==============================================================================

import math

import numpy as np
import pytest

import tap_reg


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ==============================================================================
# Settling
# ==============================================================================

def ringing(time, start, final, size, tau, period):
    """Step at start to final, first deviation size, decaying as exp(-t/tau)."""
    age = np.clip(time - start, 0, None)
    return np.where(time < start, final + size,
                    final + size * np.exp(-age / tau) * np.cos(2 * math.pi * age / period))


@pytest.mark.parametrize("size", [-0.1, 0.1])
def test_settling_known_ring(size):
    time = uneven_time(400e-9, 0.05e-9)
    value = ringing(time, 100e-9, 1.15, size, 20e-9, 80e-9)
    found = tap_reg.settling(time, value, 100e-9, 400e-9, band=2e-3)
    assert found["final"] == pytest.approx(1.15, abs=1e-5)
    assert found["peak"] == pytest.approx(size, rel=1e-3)
    # the ring's far peak comes where tan(w t) = -1/(w tau), before half a period
    omega = 2 * math.pi / 80e-9
    far = (math.pi - math.atan(1 / (omega * 20e-9))) / omega
    expected = 0.1 * math.exp(-far / 20e-9) * abs(math.cos(omega * far))
    assert found["overshoot"] == pytest.approx(expected, rel=0.02)
    # the envelope falls under 2 mV at tau*ln(50), the last excursion just before
    assert 55e-9 < found["settle"] < 20e-9 * math.log(50) + 1e-9


def test_settling_without_overshoot():
    time = uneven_time(300e-9, 0.05e-9)
    value = 1.0 - np.exp(-time / 10e-9)
    found = tap_reg.settling(time, value, 0.0, 300e-9, band=1e-3)
    assert found["overshoot"] == pytest.approx(0.0, abs=1e-9)
    assert found["peak"] == pytest.approx(-1.0, rel=1e-3)
    assert found["settle"] == pytest.approx(10e-9 * math.log(1000), rel=0.01)


def test_settling_not_settled_fails():
    time = uneven_time(300e-9, 0.05e-9)
    value = 1.0 - np.exp(-time / 100e-9)
    with pytest.raises(ValueError, match="not settled"):
        tap_reg.settling(time, value, 0.0, 300e-9)


def test_settling_garbled_input_fails():
    time = uneven_time(300e-9, 0.05e-9)
    value = np.ones_like(time)
    value[100] = np.nan
    with pytest.raises(ValueError):
        tap_reg.settling(time, value, 0.0, 300e-9)
    with pytest.raises(ValueError):
        tap_reg.settling(time, np.ones_like(time), 400e-9, 500e-9)


def test_smooth_removes_reference_ripple():
    time = uneven_time(200e-9, 0.01e-9)
    value = 1.0 + 0.02 * np.sin(2 * math.pi * 125e6 * time)
    grid, mean = tap_reg.smooth(time, value, 8e-9)
    assert grid[0] >= 4e-9 - 1e-12 and grid[-1] <= 196e-9 + 1e-12
    assert np.max(np.abs(mean - 1.0)) < 2e-4


# ==============================================================================
# Tones, frequency deviation and pushing
# ==============================================================================

@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_tones_known_amplitudes(first, second):
    time = uneven_time(106e-9, 5e-12)
    value = (1.15 + 1e5 * time + first * np.sin(2 * math.pi * 62.5e6 * time)
             + second * np.cos(2 * math.pi * 125e6 * time))
    found = tap_reg.tones(time, value, [62.5e6, 125e6], (40e-9, 104e-9))
    assert abs(found[62.5e6]) == pytest.approx(first, rel=1e-3)
    assert abs(found[125e6]) == pytest.approx(second, rel=1e-3)
    assert np.angle(found[125e6]) == pytest.approx(0.0, abs=1e-3)


def fm_tank(time, carrier, deviations):
    """Differential tank voltage with peak frequency deviation at each tone."""
    phase = 2 * math.pi * carrier * time
    for modulation, deviation in deviations.items():
        phase += deviation / modulation * np.sin(2 * math.pi * modulation * time)
    return 0.4 * np.sin(phase), -0.4 * np.sin(phase)


def test_frequency_tones_known_deviation():
    time = np.arange(0, 106e-9, 2e-12)
    plus, minus = fm_tank(time, 4.0e9, {62.5e6: 600e3, 125e6: 200e3})
    found, mean = tap_reg.frequency_tones(time, plus, minus, [62.5e6, 125e6], (40e-9, 104e-9))
    assert mean == pytest.approx(4.0e9, rel=1e-5)
    assert abs(found[62.5e6]) == pytest.approx(600e3, rel=0.02)
    assert abs(found[125e6]) == pytest.approx(200e3, rel=0.03)


def test_frequency_tones_flat_tank_fails():
    time = np.arange(0, 106e-9, 2e-12)
    with pytest.raises(ValueError):
        tap_reg.frequency_tones(time, np.zeros_like(time), np.zeros_like(time),
                                [62.5e6], (40e-9, 104e-9))


def test_sideband_known_answer():
    assert tap_reg.sideband_dbc(2 * 62.5e6 * 0.01, 62.5e6) == pytest.approx(-40.0)
    assert tap_reg.sideband_dbc(2 * 62.5e6 * 0.02, 62.5e6) == pytest.approx(-40.0 + 20 * math.log10(2))
    with pytest.raises(ValueError):
        tap_reg.sideband_dbc(0.0, 62.5e6)


def test_pushing_sign_and_size():
    assert tap_reg.pushing(complex(56e3, 0), complex(1e-3, 0)) == pytest.approx(56e6)
    assert tap_reg.pushing(complex(-56e3, 0), complex(1e-3, 0)) == pytest.approx(-56e6)
    assert tap_reg.pushing(complex(0, 28e3), complex(0, 1e-3)) == pytest.approx(28e6)
    with pytest.raises(ValueError):
        tap_reg.pushing(complex(1, 0), complex(0, 0))
