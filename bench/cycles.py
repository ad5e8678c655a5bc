# ==============================================================================
# cycles.py                 oscillator phase per reference cycle
# ==============================================================================
"""Phase of the oscillator against the reference, cycle by cycle.

Times are in seconds.  The error of an oscillator rising crossing is its time
less the ideal grid that starts at the reference edge of its cycle and steps
by a 32nd of that reference period; positive means the oscillator is late."""

import math

import numpy as np


def _sorted_edges(times, what, minimum):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < minimum:
        raise ValueError(f"{what}: need at least {minimum} edges, got {times.size}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{what}: edge times must be finite and increasing")
    return times


def cycle_errors(dco_rising, ref_rising, ratio=32, guard=0.5):
    """For each whole reference cycle n, the errors of the oscillator crossings
    that fall in it, as (positions, errors): position k of each crossing on the
    grid and its error.  Crossings within guard grid steps of the cycle's ends
    are left out, because the injection pulse moves them."""
    dco = _sorted_edges(dco_rising, "oscillator crossings", 2)
    ref = _sorted_edges(ref_rising, "reference edges", 2)
    cycles = []
    for start, stop in zip(ref[:-1], ref[1:]):
        step = (stop - start) / ratio
        inside = dco[(dco >= start + guard * step) & (dco < stop - guard * step)]
        if inside.size < ratio // 2:
            raise ValueError(f"reference cycle at {start:.6e} s holds {inside.size} oscillator "
                             f"crossings, fewer than {ratio // 2}")
        position = np.round((inside - start) / step)
        cycles.append((position, inside - start - position * step))
    return cycles


def cycle_phase(dco_rising, ref_rising, ratio=32, guard=0.5):
    """Per reference cycle: mean error, drift over the cycle (error slope times
    the cycle) and the error extrapolated to the cycle's end, just before the
    next pulse.  Returns three arrays of one value a cycle."""
    mean, drift, before = [], [], []
    ref = np.asarray(ref_rising, dtype=float)
    for (position, error), start, stop in zip(cycle_errors(dco_rising, ref_rising, ratio, guard),
                                              ref[:-1], ref[1:]):
        slope, intercept = np.polyfit(position, error, 1)
        mean.append(float(np.mean(error)))
        drift.append(float(slope * ratio))
        before.append(float(intercept + slope * ratio))
    return np.array(mean), np.array(drift), np.array(before)



def locked_frequency(dco_rising, ref_rising):
    """Mean oscillator frequency over whole reference cycles, from the first
    crossing after the first and after the last reference edge, so that both
    ends sit at the same place of the cycle's phase pattern."""
    dco = _sorted_edges(dco_rising, "oscillator crossings", 2)
    ref = _sorted_edges(ref_rising, "reference edges", 2)
    first = np.searchsorted(dco, ref[0])
    last = np.searchsorted(dco, ref[-1])
    if last >= dco.size or last <= first:
        raise ValueError("the oscillator crossings do not cover the reference edges")
    return float((last - first) / (dco[last] - dco[first]))


def decay_ratio(errors, settled, floor=2e-12, points=12):
    """Fraction of a phase step that each pulse removes, from the cycle
    errors that follow the step (errors[0] is the first cycle after it) and
    the settled error.  A straight line is fitted to log|error - settled|
    over the first cycles that stay above floor, at most points of them."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)) or not np.isfinite(settled):
        raise ValueError("cycle errors and the settled error must be finite")
    distance = np.abs(errors - settled)
    inside = np.flatnonzero(distance <= floor)
    count = min(int(inside[0]) if inside.size else distance.size, points)
    if count < 3:
        raise ValueError(f"only {count} cycles after the step lie above {floor * 1e12:.1f} ps; "
                         f"no decay to fit")
    slope, _ = np.polyfit(np.arange(count), np.log(distance[:count]), 1)
    ratio = 1 - math.exp(slope)
    if not 0 < ratio < 1:
        raise ValueError(f"the step does not decay: ratio {ratio:.3f}")
    return float(ratio)


def pulse_phases(dco_rising, centres, period, ratio=32):
    """Tank phase at each pulse after the first, as the error of its rising
    crossings against the grid of the pulse centres, extrapolated to the
    pulse; modulo half a tank period, because a symmetric switch can hold
    either crossing.  Unwrapped, so a slipping tank shows its motion."""
    if not period > 0:
        raise ValueError("the tank period must be positive")
    _, _, before = cycle_phase(dco_rising, centres, ratio)
    half = period / 2
    return np.unwrap(before * (2 * math.pi / half)) * (half / (2 * math.pi))


def held_offset(dco_rising, centres, period, last=4, spread=2e-12, ratio=32):
    """Offset from the pulse centre at which the tank is held, the mean over
    the last pulses.  A tank that still moves by more than spread over them
    has no held offset."""
    phases = pulse_phases(dco_rising, centres, period, ratio)
    if phases.size < last:
        raise ValueError(f"only {phases.size} pulses, {last} needed")
    tail = phases[-last:]
    if np.ptp(tail) > spread:
        raise ValueError(f"the tank is not held: its phase moves {np.ptp(tail) * 1e12:.2f} ps "
                         f"over the last {last} pulses")
    return float(wrapped(np.mean(tail), period / 2))


def slip_rate(dco_rising, centres, period, ratio=32):
    """Mean motion of the tank's phase a reference cycle, positive later."""
    phases = pulse_phases(dco_rising, centres, period, ratio)
    if phases.size < 2:
        raise ValueError("a slip rate needs two pulses or more")
    return float((phases[-1] - phases[0]) / (phases.size - 1))


def wrapped(value, span):
    """value moved into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def _grid_angles(grid_rising, edges):
    grid = _sorted_edges(grid_rising, "grid crossings", 3)
    times = _sorted_edges(edges, "edges", 1)
    if times[0] <= grid[0] or times[-1] >= grid[-1]:
        raise ValueError("the edges do not lie inside the grid crossings")
    before = grid[np.searchsorted(grid, times, side="right") - 1]
    after = grid[np.searchsorted(grid, times, side="right")]
    return 2 * np.pi * (times - before) / (after - before), float(np.mean(np.diff(grid)))


def grid_coherence(grid_rising, edges):
    """Length of the mean of the edges' places on the grid, as unit vectors:
    1 for edges that sit at one place of the grid period, near 0 for edges
    spread over it."""
    angle, _ = _grid_angles(grid_rising, edges)
    return float(abs(np.mean(np.exp(1j * angle))))


def grid_phase(grid_rising, edges, coherence=0.9):
    """Where edges fall on the grid of grid_rising crossings, as the time
    from the last crossing before each edge, averaged on the circle of one
    grid period, so that edges just before and just after a crossing do not
    average to half a period.  Returns (phase in [0, period), period)."""
    angle, period = _grid_angles(grid_rising, edges)
    mean = complex(np.mean(np.exp(1j * angle)))
    if abs(mean) < coherence:
        raise ValueError(f"the edges are spread over the grid period (coherence {abs(mean):.2f})")
    return float(np.angle(mean) % (2 * np.pi) / (2 * np.pi) * period), period


def cycle_counts(times, ref_rising, offset=0.0):
    """Number of times (edges of some signal) in each reference cycle, the
    cycles running from each reference edge plus offset to the next."""
    ref = _sorted_edges(ref_rising, "reference edges", 2) + offset
    edges = np.sort(np.asarray(times, dtype=float))
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    return np.diff(np.searchsorted(edges, ref))


def step_response(errors, settled, step):
    """Sign checks of the response to a reference phase step.

    errors[0] is the mean error of the first cycle after a reference step of
    step seconds (positive: the reference moves later).  The crossings then
    stand early against the reference, so errors[0] - settled must have the
    sign opposite to step, and each pulse must move the error back toward
    settled, so errors[1] - errors[0] has the sign of step.  Returns a dict
    with the two deviations and the verdict under "right_sign"."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("at least two finite cycle errors after the step are needed")
    if not (np.isfinite(settled) and np.isfinite(step) and step != 0):
        raise ValueError("the settled error must be finite and the step non-zero")
    first = float(errors[0] - settled)
    correction = float(errors[1] - errors[0])
    right = bool(np.sign(first) == -np.sign(step) and np.sign(correction) == np.sign(step)
                 and abs(errors[1] - settled) < abs(first))
    return {"first": first, "correction": correction, "right_sign": right}
