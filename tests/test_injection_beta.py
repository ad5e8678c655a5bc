# ==============================================================================
# test_injection_beta.py    checks of the injection ratio measures
# ==============================================================================

import math

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import injection_beta as bench  # noqa: E402


def test_phase_sign_and_size():
    period = 250e-12
    tank_rise = 1e-9 + period * np.arange(40)
    lead, fitted = bench.phase_before(tank_rise, 1e-9 + 30 * period + 10e-12)
    lag, _ = bench.phase_before(tank_rise, 1e-9 + 30 * period - 20e-12)
    assert fitted == pytest.approx(period)
    assert lead == pytest.approx(2 * math.pi * 10 / 250)
    assert lag == pytest.approx(-2 * math.pi * 20 / 250)


def test_pulse_centre_and_width():
    time = np.linspace(0, 2e-9, 20001)
    gate = np.where((time > 0.5e-9) & (time < 0.58e-9), 1.8, 0.0)
    centre, width = bench.pulses(time, gate, 0.9)
    assert centre[0] == pytest.approx(0.54e-9, abs=2e-13)
    assert width[0] == pytest.approx(80e-12, abs=3e-13)


def test_fit_recovers_beta_and_pull_in_both_orders():
    beta, pull = 0.3, -0.2
    runs = [{"drift": drift, "phase": (drift + pull) / beta} for drift in (0.25, 0.15)]
    assert bench.fit(runs[0], runs[1]) == pytest.approx((beta, pull))
    assert bench.fit(runs[1], runs[0]) == pytest.approx((beta, pull))


def test_fit_refuses_equal_phases():
    with pytest.raises(ValueError):
        bench.fit({"drift": 0.1, "phase": 0.2}, {"drift": -0.1, "phase": 0.2})


def test_no_pulse_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        bench.pulses(time, np.zeros_like(time), 0.9)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(OSError):
        bench.read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        bench.read_waves(garbled)


def test_missing_power_fails():
    with pytest.raises(ValueError):
        bench.read_power("no figure here\n")
