# ==============================================================================
# test_cycles.py            per-cycle phase and injection ratio
# ==============================================================================
import numpy as np
import pytest

import cycles  # noqa: E402
import measure  # noqa: E402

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


# ------------------------------------------------------------------------------
# Place on the tank's grid, counts a cycle, step response
# ------------------------------------------------------------------------------

GRID = T_REF / 32


@pytest.mark.parametrize("place", [3e-12, 80e-12, 247e-12])
def test_grid_phase_finds_the_place(place):
    tank = np.arange(200) * GRID
    edges = np.arange(1, 5) * T_REF + place
    found, period = cycles.grid_phase(tank, edges)
    assert period == pytest.approx(GRID, rel=1e-9)
    assert found == pytest.approx(place, abs=1e-15)


def test_grid_phase_averages_across_the_crossing():
    tank = np.arange(200) * GRID
    edges = np.array([T_REF + 1e-12, 2 * T_REF - 1e-12, 3 * T_REF + 1e-12, 4 * T_REF - 1e-12])
    found, _ = cycles.grid_phase(tank, edges)
    assert min(found, GRID - found) < 0.01e-12


def test_grid_phase_refuses_spread_edges():
    tank = np.arange(200) * GRID
    edges = np.array([T_REF, 2 * T_REF + GRID / 2])
    with pytest.raises(ValueError):
        cycles.grid_phase(tank, edges + 1e-12)


def test_grid_phase_refuses_edges_outside_the_grid():
    with pytest.raises(ValueError):
        cycles.grid_phase(np.arange(20) * GRID, [30 * GRID])


def test_cycle_counts_of_a_locked_oscillator():
    tank = np.arange(0, 10 * T_REF, GRID) + 40e-12
    counts = cycles.cycle_counts(tank, np.arange(8) * T_REF, 40e-12 + GRID / 2)
    assert list(counts) == [32] * 7


def test_cycle_counts_sees_a_missing_and_a_doubled_edge():
    tank = list(np.arange(0, 10 * T_REF, GRID) + 40e-12)
    del tank[40]
    tank.append(3 * T_REF + 100e-12)
    counts = cycles.cycle_counts(tank, np.arange(8) * T_REF, 40e-12 + GRID / 2)
    assert list(counts) == [32, 31, 33, 32, 32, 32, 32]


def test_cycle_counts_refuses_garbage():
    with pytest.raises(ValueError):
        cycles.cycle_counts([1e-9, float("nan")], np.arange(3) * T_REF)
    with pytest.raises(ValueError):
        cycles.cycle_counts([1e-9], [T_REF])


def decay(beta, step, settled=3e-12, count=6):
    """Cycle errors after a reference step in an ideal injection-locked loop."""
    return settled - step * (1 - beta) ** np.arange(1, count + 1)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_step_response_right_sign(step):
    response = cycles.step_response(decay(0.32, step), 3e-12, step)
    assert response["right_sign"]
    assert response["first"] == pytest.approx(-0.68 * step, rel=1e-9)
    assert response["correction"] == pytest.approx(0.68 * 0.32 * step, rel=1e-9)


def test_step_response_catches_a_swapped_sign():
    assert not cycles.step_response(decay(0.32, -20e-12), 3e-12, 20e-12)["right_sign"]


def test_step_response_catches_a_growing_error():
    errors = 3e-12 - 20e-12 * 1.3 ** np.arange(1, 7)
    assert not cycles.step_response(errors, 3e-12, 20e-12)["right_sign"]


def test_step_response_refuses_garbage():
    with pytest.raises(ValueError):
        cycles.step_response([1e-12], 0.0, 20e-12)
    with pytest.raises(ValueError):
        cycles.step_response([1e-12, float("nan")], 0.0, 20e-12)
    with pytest.raises(ValueError):
        cycles.step_response([1e-12, 2e-12], 0.0, 0.0)


@pytest.mark.parametrize("beta", [0.19, 0.32, 0.45])
def test_decay_ratio_after_a_short_step(beta):
    assert cycles.decay_ratio(decay(beta, 20e-12), 3e-12) == pytest.approx(beta, rel=1e-6)


def test_grid_coherence_of_steady_and_spread_edges():
    tank = np.arange(200) * GRID
    steady = np.arange(1, 5) * T_REF + 60e-12
    spread = np.arange(1, 5) * T_REF + np.array([0, 0.25, 0.5, 0.75]) * GRID + 1e-12
    assert cycles.grid_coherence(tank, steady) == pytest.approx(1.0, abs=1e-9)
    assert cycles.grid_coherence(tank, spread) < 0.01


@pytest.mark.parametrize("value, wrapped", [(130e-12, -120e-12), (-130e-12, 120e-12), (10e-12, 10e-12),
                                            (-10e-12, -10e-12), (125e-12, -125e-12)])
def test_wrapped_moves_into_one_grid_period(value, wrapped):
    assert cycles.wrapped(value, GRID) == pytest.approx(wrapped, abs=1e-18)


def held(offset, n_cycles=12, period=T_REF / 32, motion=0.0):
    """Crossings held at offset from pulse centres 8 ns apart, moving by
    motion a cycle."""
    centres = np.arange(n_cycles + 1) * T_REF + 1e-9
    crossings = [centre + offset + index * motion + k * period
                 for index, centre in enumerate(centres[:-1]) for k in range(32)]
    return np.array(crossings), centres, period


@pytest.mark.parametrize("offset", [22e-12, -9e-12])
def test_held_offset_of_a_held_tank(offset):
    assert cycles.held_offset(*held(offset)) == pytest.approx(offset, abs=0.05e-12)


def test_held_offset_of_the_falling_crossing():
    # the falling crossing held 22 ps late puts the rising ones half a period away
    assert cycles.held_offset(*held(22e-12 + T_REF / 64)) == pytest.approx(22e-12, abs=0.05e-12)


def test_held_offset_refuses_a_moving_tank():
    with pytest.raises(ValueError):
        cycles.held_offset(*held(0.0, motion=2e-12))


@pytest.mark.parametrize("motion", [3e-12, -5e-12])
def test_slip_rate_keeps_its_sign_across_a_wrap(motion):
    assert cycles.slip_rate(*held(40e-12, n_cycles=30, motion=motion)) == pytest.approx(motion, rel=0.02)


def test_held_offset_refuses_garbage():
    crossings, centres, period = held(0.0)
    with pytest.raises(ValueError):
        cycles.held_offset(crossings[::-1], centres, period)
    with pytest.raises(ValueError):
        cycles.held_offset(crossings, centres[:3], period)
    with pytest.raises(ValueError):
        cycles.held_offset(crossings, centres, 0.0)
