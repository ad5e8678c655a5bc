# ==============================================================================
# test_cycles.py            per-cycle phase and injection ratio
# ==============================================================================
import numpy as np
import pytest

from model import cycles, measure

T_REF = 8e-9


def locked(beta, offset, t_osc, n_cycles=40, ratio=32):
    """Oscillator crossings of the ideal injection-locked loop: each pulse
    removes beta of the error, the oscillator drifts between pulses."""
    drift = ratio * t_osc - T_REF
    before = offset + drift / beta
    ref = np.arange(n_cycles + 1) * T_REF
    crossings = []
    for start in ref[:-1]:
        after = offset + (before - offset) * (1 - beta)
        for k in range(ratio):
            crossings.append(start + k * T_REF / ratio + after + k * (t_osc - T_REF / ratio))
        before = after + drift
    return np.array(crossings), ref, drift


def test_late_oscillator_gives_positive_error():
    dco = np.arange(0, 10 * T_REF, T_REF / 32) + 5e-12
    mean, drift, before = cycles.cycle_phase(dco, np.arange(11) * T_REF)
    assert mean == pytest.approx(np.full(10, 5e-12), abs=1e-15)
    assert drift == pytest.approx(np.zeros(10), abs=1e-15)


def test_slow_oscillator_drifts_later():
    dco = np.arange(0, 320) * (T_REF / 32 * (1 + 1e-3))
    _, drift, _ = cycles.cycle_phase(dco, np.arange(11) * T_REF)
    assert drift == pytest.approx(np.full(10, 8e-12), rel=1e-6)


@pytest.mark.parametrize("beta", [0.19, 0.32, 0.45])
@pytest.mark.parametrize("order", [1, -1])
def test_injection_ratio_from_two_offsets(beta, order):
    offset = 37e-12
    fast = locked(beta, offset, T_REF / 32 * (1 - 2e-4))
    slow = locked(beta, offset, T_REF / 32 * (1 + 2e-4))
    runs = {}
    for name, (dco, ref, _) in (("fast", fast), ("slow", slow))[::order]:
        _, drift, before = cycles.cycle_phase(dco, ref)
        runs[name] = (-before[-5:].mean(), -drift[-5:].mean())
    found, lead = measure.beta_from_steady_state(runs["fast"][0], runs["slow"][0],
                                                 runs["fast"][1], runs["slow"][1])
    assert found == pytest.approx(beta, rel=1e-3)
    assert -lead == pytest.approx(offset, abs=1e-14)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError):
        cycles.cycle_phase(np.arange(0, 10 * T_REF, T_REF / 8), np.arange(11) * T_REF)


def test_unsorted_edges_fail():
    dco = np.arange(0, 10 * T_REF, T_REF / 32)
    dco[5], dco[6] = dco[6], dco[5]
    with pytest.raises(ValueError):
        cycles.cycle_phase(dco, np.arange(11) * T_REF)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        cycles.cycle_phase([], np.arange(11) * T_REF)



def test_locked_frequency_ignores_the_phase_pattern():
    dco, ref, _ = locked(0.32, 20e-12, T_REF / 32 * (1 + 5e-4))
    found = cycles.locked_frequency(dco, ref[5:30])
    assert found == pytest.approx(32 / T_REF, rel=1e-9)


def test_locked_frequency_of_a_free_oscillator():
    dco = np.arange(0, 2000) * (T_REF / 32 * (1 + 1e-4))
    found = cycles.locked_frequency(dco, np.arange(40) * T_REF)
    assert found == pytest.approx(32 / T_REF / (1 + 1e-4), rel=1e-7)


def test_locked_frequency_needs_crossings_after_the_last_edge():
    with pytest.raises(ValueError):
        cycles.locked_frequency(np.arange(0, 64) * T_REF / 32, np.arange(5) * T_REF)


@pytest.mark.parametrize("beta", [0.19, 0.32, 0.45])
@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_decay_ratio_of_a_step(beta, step):
    settled = 3e-12
    errors = settled + step * (1 - beta) ** np.arange(30)
    assert cycles.decay_ratio(errors, settled) == pytest.approx(beta, rel=1e-6)


def test_decay_ratio_with_dither():
    rng = np.random.default_rng(7)
    errors = 20e-12 * (1 - 0.32) ** np.arange(30) + rng.uniform(-0.3e-12, 0.3e-12, 30)
    assert cycles.decay_ratio(errors, 0.0) == pytest.approx(0.32, abs=0.03)


def test_no_step_fails():
    with pytest.raises(ValueError):
        cycles.decay_ratio(np.full(30, 1e-12), 0.0)


def test_growing_error_fails():
    with pytest.raises(ValueError):
        cycles.decay_ratio(20e-12 * 1.1 ** np.arange(30), 0.0)
