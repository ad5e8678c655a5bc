# ==============================================================================
# measure.py                waveform figures from ngspice transient output
# ==============================================================================
"""Every function raises ValueError (FileNotFoundError for a missing file)
where the data cannot give the figure asked for, and never returns zero, NaN
or a default in its place."""

import math
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


# ==============================================================================
# Input checks
# ==============================================================================

def _vector(values, what):
    """A finite one-dimensional float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a NaN or infinite value")
    return array


def _increasing(t, what):
    """Raise unless t rises strictly from sample to sample."""
    step = np.diff(t)
    if np.any(step <= 0):
        first = int(np.argmax(step <= 0))
        raise ValueError(f"{what} is not strictly increasing at index {first + 1} "
                         f"({t[first]:.9e} then {t[first + 1]:.9e})")


def _waveform(t, *vectors):
    """Check a time axis and the vectors sampled on it."""
    time = _vector(t, "time axis")
    if time.size < 2:
        raise ValueError(f"time axis has {time.size} points, at least 2 are needed")
    _increasing(time, "time axis")
    values = []
    for index, vector in enumerate(vectors):
        value = _vector(vector, f"vector {index}")
        if value.size != time.size:
            raise ValueError(f"vector {index} has {value.size} points, the time axis {time.size}")
        values.append(value)
    return time, values


def _edges(times, what, minimum):
    """Check a list of edge times and its length."""
    edges = _vector(times, what)
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {what} found, at least {minimum} needed")
    _increasing(edges, what)
    return edges


def _span(t, window):
    """Window (start, stop) checked against the data and clipped to it, or the
    whole record.

    The window may overhang either end by less than the median time step,
    because ngspice starts its output just after zero when uic is set. A
    larger overhang raises."""
    if window is None:
        return float(t[0]), float(t[-1])
    start, stop = (float(value) for value in window)
    if not start < stop:
        raise ValueError(f"window ({start:.6e}, {stop:.6e}) is empty")
    step = float(np.median(np.diff(t)))
    if start < t[0] - step or stop > t[-1] + step:
        raise ValueError(f"window ({start:.6e}, {stop:.6e}) lies outside the data "
                         f"({t[0]:.6e}, {t[-1]:.6e})")
    return max(start, float(t[0])), min(stop, float(t[-1]))


def _edges_in(times, window, minimum, what="crossings"):
    """Edge times inside a window.

    The window may reach one median period beyond the first or last edge,
    because a record rarely starts or ends on a crossing. Farther than that,
    edges are missing and the window is taken as outside the data."""
    edges = _edges(times, what, 2)
    if window is not None:
        period = float(np.median(np.diff(edges)))
        start, stop = (float(value) for value in window)
        if not start < stop:
            raise ValueError(f"window ({start:.6e}, {stop:.6e}) is empty")
        if start < edges[0] - period or stop > edges[-1] + period:
            raise ValueError(f"window ({start:.6e}, {stop:.6e}) lies outside the {what} "
                             f"({edges[0]:.6e}, {edges[-1]:.6e})")
        edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {what} in the window, at least {minimum} needed")
    return edges


# ==============================================================================
# ngspice output
# ==============================================================================

def _plain(name):
    """Vector name without case or a v() wrapper, for header comparison."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_wrdata(path, names):
    """Read a wrdata file written as `wrdata FILE name0 name1 ...`.

    Both of ngspice's layouts are accepted: the default pairs (time, value)
    for every vector, and one time column when wr_singlescale is set. A header
    line (wr_vecnames) is optional, but where present it must name the vectors
    asked for, in order. Returns a dict of arrays keyed by "time" and names."""
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} not found")
    lines = path.read_text().splitlines()

    # optional header
    first = 0
    if lines and lines[0].split() and not _is_number(lines[0].split()[0]):
        header = [_plain(token) for token in lines[0].split()]
        wanted = [_plain(name) for name in names]
        paired = [token for name in wanted for token in ("time", name)]
        if header not in (paired, ["time"] + wanted):
            raise ValueError(f"{path}: header {lines[0].split()} does not name {names}")
        first = 1
    if len(lines) - first < 2:
        raise ValueError(f"{path}: {len(lines) - first} data rows, at least 2 needed")

    # layout from the column count
    columns = len(lines[first].split())
    if columns == 2 * len(names):
        time_columns, value_columns = range(0, columns, 2), range(1, columns, 2)
    elif columns == len(names) + 1:
        time_columns, value_columns = [0], range(1, columns)
    else:
        raise ValueError(f"{path}: {columns} columns in line {first + 1}, expected "
                         f"{2 * len(names)} (paired) or {len(names) + 1} (single scale)")

    # rows
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        tokens = line.split()
        if len(tokens) != columns:
            raise ValueError(f"{path}: line {number} has {len(tokens)} columns, "
                             f"expected {columns}: {line.strip()[:60]!r}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}: line {number} does not parse: "
                             f"{line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in the data")

    # scales must agree
    time = data[:, 0]
    for column in time_columns[1:]:
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from column 1")
    _increasing(time, f"{path}: time axis")

    result = {"time": time}
    for name, column in zip(names, value_columns):
        result[name] = data[:, column]
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_measures(text, names):
    """Values of .meas results named in an ngspice log.

    A measure reported as failed, or missing, raises. ngspice keeps the old
    value of a failed measure, so a failure anywhere in the log counts even
    where a value follows it."""
    found = {}
    for name in names:
        failed = re.search(rf"^.*\b{re.escape(name)}\b.*failed", text,
                           flags=re.IGNORECASE | re.MULTILINE)
        if failed:
            raise ValueError(f"measure {name} failed: {failed.group(0).strip()[:80]}")
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text,
                            flags=re.IGNORECASE | re.MULTILINE)
        if not values:
            raise ValueError(f"measure {name} not found in the log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise ValueError(f"measure {name} reads {values[-1]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"measure {name} is {values[-1]}")
    return found


# ==============================================================================
# Crossings and frequency
# ==============================================================================

def _crossing_index(value, level, edge):
    """Samples after which value crosses level, rising or falling; a sample
    exactly at level counts as above it."""
    above = value >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    return np.flatnonzero(above[:-1] & ~above[1:])


def crossings(t, v, level, edge, window=None, minimum=1):
    """Times at which v crosses level, rising or falling, by linear interpolation.

    A sample exactly at level counts as above it. Raises if fewer than minimum
    crossings lie in the window."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, (value,) = _waveform(t, v)
    start, stop = _span(time, window)
    index = _crossing_index(value, level, edge)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    times = times[(times >= start) & (times <= stop)]
    if times.size < minimum:
        raise ValueError(f"{times.size} {edge} crossings of {level:g} in "
                         f"({start:.6e}, {stop:.6e}), at least {minimum} needed")
    return times


def differential_crossings(t, vp, vn, edge="rise", window=None, minimum=1, cubic=False):
    """Zero crossings of vp - vn (the tank's rising crossings by default)."""
    time, (plus, minus) = _waveform(t, vp, vn)
    find = cubic_crossings if cubic else crossings
    return find(time, plus - minus, 0.0, edge, window, minimum)


def cubic_crossings(t, v, level, edge, window=None, minimum=1):
    """Times at which v crosses level, from the cubic through the two samples
    on each side of the crossing.

    Linear interpolation misplaces a sine's crossing by a few femtoseconds at
    uneven steps of a few picoseconds, which is a few ppm of frequency over a
    window of ten periods.  A crossing with fewer than two samples on one side
    is left out."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, (value,) = _waveform(t, v)
    start, stop = _span(time, window)
    index = _crossing_index(value, level, edge)
    index = index[(index >= 1) & (index + 2 < time.size)]
    times = []
    for at in index:
        scale = time[at + 1] - time[at]
        x = (time[at - 1:at + 3] - time[at]) / scale
        y = value[at - 1:at + 3] - level
        poly = np.polyfit(x, y, 3)
        slope = np.polyder(poly)
        root = -y[1] / (y[2] - y[1])
        for _ in range(8):
            root -= np.polyval(poly, root) / np.polyval(slope, root)
        if not 0 <= root <= 1:
            root = -y[1] / (y[2] - y[1])
        times.append(time[at] + root * scale)
    times = np.array(times)

    times = times[(times >= start) & (times <= stop)]
    if times.size < minimum:
        raise ValueError(f"{times.size} {edge} crossings of {level:g} in "
                         f"({start:.6e}, {stop:.6e}), at least {minimum} needed")
    return times


def pulses(t, v, level, window=None, minimum=1):
    """Centres and widths of the high pulses of v about level, as two arrays.

    A pulse runs from a rising crossing to the next falling one, and only
    pulses wholly inside the window count. For a low pulse pass -v and -level."""
    time, (value,) = _waveform(t, v)
    start, stop = _span(time, window)
    rise = crossings(time, value, level, "rise", (start, stop), minimum=0)
    fall = crossings(time, value, level, "fall", (start, stop), minimum=0)

    after = np.searchsorted(fall, rise)
    whole = after < fall.size
    rise, end = rise[whole], fall[after[whole]]
    if rise.size < minimum:
        raise ValueError(f"{rise.size} whole pulses above {level:g} in "
                         f"({start:.6e}, {stop:.6e}), at least {minimum} needed")
    return (rise + end) / 2, end - rise


def periods(times, window=None):
    """Periods between successive crossings in the window."""
    return np.diff(_edges_in(times, window, 2))


def mean_frequency(times, window=None):
    """Mean frequency (N - 1) / (t_last - t_first) over N crossings in the window."""
    edges = _edges_in(times, window, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


# ==============================================================================
# Phase and timing error
# ==============================================================================

def phase_error(dco_rising, ref_rising, period, offset=0.0):
    """Time from each reference edge (plus offset) to the nearest DCO rising
    crossing, wrapped to +-period/2.

    Positive means the DCO crossing comes after the reference edge, so a DCO
    running late gives a positive error. Every reference edge must lie among
    the DCO crossings, with one of them within a period."""
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    dco = _edges(dco_rising, "DCO crossings", 2)
    target = _edges(ref_rising, "reference edges", 1) + offset
    if target[0] < dco[0] or target[-1] > dco[-1]:
        raise ValueError(f"reference edges ({target[0]:.6e} to {target[-1]:.6e}) reach "
                         f"beyond the DCO crossings ({dco[0]:.6e} to {dco[-1]:.6e})")

    after = np.searchsorted(dco, target)
    later = dco[np.minimum(after, dco.size - 1)]
    earlier = dco[np.maximum(after - 1, 0)]
    nearest = np.where(later - target < target - earlier, later, earlier)
    error = nearest - target
    if np.any(np.abs(error) > period):
        worst_index = int(np.argmax(np.abs(error)))
        raise ValueError(f"no DCO crossing within a period of the reference edge at "
                         f"{target[worst_index]:.6e}")
    return (error + period / 2) % period - period / 2


def _check_cycles(edges, period):
    """Raise where a crossing is missing or doubled."""
    ratio = np.diff(edges) / period
    if np.any(np.abs(ratio - 1) > 0.5):
        index = int(np.argmax(np.abs(ratio - 1)))
        raise ValueError(f"period {ratio[index]:.3f} times the expected one after the "
                         f"crossing at {edges[index]:.6e}: a crossing is missing or doubled")


def tie(dco_rising, f_target):
    """Time interval error of each crossing against an ideal clock at f_target,
    its phase fitted by least squares (so the mean TIE is zero).

    Positive means the crossing is late. Crossings must be successive cycles."""
    if not f_target > 0:
        raise ValueError(f"target frequency must be positive, not {f_target}")
    edges = _edges(dco_rising, "DCO crossings", 2)
    _check_cycles(edges, 1 / f_target)
    error = edges - np.arange(edges.size) / f_target
    return error - error.mean()


def tie_best_fit(dco_rising):
    """TIE against the clock of best-fit frequency and phase.

    Returns (tie, frequency)."""
    edges = _edges(dco_rising, "DCO crossings", 3)
    cycle = np.arange(edges.size)
    slope, intercept = np.polyfit(cycle, edges, 1)
    _check_cycles(edges, slope)
    return edges - (intercept + slope * cycle), 1 / slope


# ==============================================================================
# Reference spur
# ==============================================================================

def spur_levels(tie_seconds, f_dco, f_ref, harmonics=(1, 2, 3, 4)):
    """Reference spur in dBc at each harmonic k of f_ref, from a TIE sampled
    once per DCO cycle.

    The phase phi = 2*pi*f_dco*TIE, without its mean and linear trend, is
    taken over a whole number of reference periods. Narrow-band PM puts a
    sideband of |phi_k|/2 at each offset k*f_ref, where phi_k is the
    amplitude of that harmonic in phi, so the spur is 20*log10(|phi_k|/2)."""
    if not (f_dco > 0 and f_ref > 0):
        raise ValueError(f"frequencies must be positive, not {f_dco} and {f_ref}")
    samples = f_dco / f_ref
    if samples < 2:
        raise ValueError(f"{samples:.3f} DCO cycles a reference period, at least 2 needed")
    error = _vector(tie_seconds, "TIE")
    whole = int(error.size // samples)
    if whole < 1:
        raise ValueError(f"{error.size} TIE samples do not cover one reference period "
                         f"of {samples:.2f} cycles")
    length = int(round(whole * samples))

    # phase without mean and trend
    cycle = np.arange(length)
    phi = 2 * np.pi * f_dco * error[:length]
    phi = phi - np.polyval(np.polyfit(cycle, phi, 1), cycle)

    levels = {}
    for k in harmonics:
        if k != int(k) or k < 1 or k >= samples / 2:
            raise ValueError(f"harmonic {k} is not a whole number from 1 to below "
                             f"{samples / 2:.1f}")
        phi_k = 2 / length * abs(np.sum(phi * np.exp(-2j * np.pi * k * cycle / samples)))
        if phi_k == 0:
            raise ValueError(f"no phase modulation at harmonic {k}")
        levels[int(k)] = 20 * math.log10(phi_k / 2)
    return levels


def spur_dbc(tie_seconds, f_dco, f_ref, harmonics=(1, 2, 3, 4)):
    """Largest reference spur over the harmonics, as (harmonic, dBc)."""
    return worst(spur_levels(tie_seconds, f_dco, f_ref, harmonics))


# ==============================================================================
# Power and amplitude
# ==============================================================================

def mean_power(t, i_supply, vdd, window=None):
    """Mean supply power, the trapezoidal integral of vdd*i over the window
    divided by its length.

    i_supply is the current delivered by the supply. ngspice reports i(vsource)
    flowing into the positive terminal, so pass -i(vdd). vdd is a number or a
    waveform on the same time axis."""
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), np.shape(t))
    time, (current, voltage) = _waveform(t, i_supply, supply)
    start, stop = _span(time, window)

    # clip to the window, interpolating its ends
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, current * voltage)
    return float(np.trapezoid(power, grid) / (stop - start))


def amplitude(t, vdiff, window=None):
    """Mean differential peak amplitude of vdiff (vp - vn).

    Each cycle runs between rising zero crossings and gives (max - min)/2, which
    is the peak of a symmetric swing (0.5 V for vp - vn = 0.5*sin). The mean over
    whole cycles in the window is returned. Samples are taken as they are, so at
    50 points a cycle the figure reads at most 0.2% low."""
    time, (value,) = _waveform(t, vdiff)
    start, stop = _span(time, window)
    edges = crossings(time, value, 0.0, "rise", (start, stop), minimum=2)

    peaks = []
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = value[(time >= begin) & (time <= end)]
        if cycle.size < 2:
            raise ValueError(f"cycle at {begin:.6e} holds {cycle.size} samples")
        peaks.append((cycle.max() - cycle.min()) / 2)
    return float(np.mean(peaks))


# ==============================================================================
# Lock and injection
# ==============================================================================

def lock_verdict(phase_errors_ps, mean_freq, f_target, asserted, window_ps=12.5,
                 ppm=10, cycles=50):
    """The loop's lock criterion over the last cycles reference cycles.

    Lock holds when every phase error there is within +-window_ps, the mean
    frequency is within ppm of f_target (32 * fREF), and the logic asserts
    lock. Returns a dict of the figures and the verdict under "lock"."""
    errors = _vector(phase_errors_ps, "phase errors")
    if errors.size < cycles:
        raise ValueError(f"{errors.size} phase errors, the last {cycles} are needed")
    if not (math.isfinite(mean_freq) and f_target > 0):
        raise ValueError(f"mean frequency {mean_freq} or target {f_target} is not usable")
    if not isinstance(asserted, (bool, np.bool_)):
        raise ValueError(f"lock flag must be true or false, not {asserted!r}")

    cycle, phase = worst(errors[-cycles:], key=abs)
    offset = (mean_freq / f_target - 1) * 1e6
    return {
        "worst_phase_ps": float(phase),
        "worst_cycle":    int(errors.size - cycles + cycle),
        "frequency_ppm":  float(offset),
        "asserted":       bool(asserted),
        "lock":           bool(abs(phase) <= window_ps and abs(offset) <= ppm and asserted),
    }


def drift_per_cycle(f_osc, f_ref, ratio=32):
    """Phase drift in rad per reference cycle of a free-running oscillator,
    2*pi*ratio*(f_osc/(ratio*f_ref) - 1)."""
    return 2 * np.pi * ratio * (f_osc / (ratio * f_ref) - 1)


def beta_from_steady_state(phi_before_plus, phi_before_minus, drift_plus, drift_minus):
    """Injection ratio from two steady-state runs at opposite frequency offsets.

    Phases are leads of the tank crossing on the pulse centre just before the
    pulse (the negative of phase_error), and drifts are leads gained per
    reference cycle (drift_per_cycle), both in rad or both in seconds. The run
    with the oscillator fast (drift_plus > 0) comes first.

    In steady state each pulse removes what the drift adds, so
    drift = beta * (phi_before - phi_offset), and the two runs give
    beta = (drift_plus - drift_minus) / (phi_before_plus - phi_before_minus)
    free of the fixed offset. Returns (beta, phi_offset)."""
    values = [float(value) for value in
              (phi_before_plus, phi_before_minus, drift_plus, drift_minus)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"non-finite input {values}")
    phi_plus, phi_minus, up, down = values
    if not up > 0 > down:
        raise ValueError(f"drift_plus must be positive and drift_minus negative, "
                         f"not {up:g} and {down:g}")
    if phi_plus == phi_minus:
        raise ValueError("equal phase errors at both offsets give no injection ratio")

    # A fast oscillator must lead before the pulse. A negative ratio means a
    # lag was passed (phase_error without its sign changed), not a real circuit.
    beta = (up - down) / (phi_plus - phi_minus)
    if beta <= 0:
        raise ValueError(f"injection ratio {beta:.4g} is negative: the phases passed "
                         f"are lags, pass leads (minus phase_error)")
    return beta, phi_plus - up / beta


def injection_bandwidth(beta, f_ref):
    """-3 dB injection bandwidth -ln(1 - beta)*f_ref/(2*pi)."""
    if not 0 < beta < 1:
        raise ValueError(f"injection ratio {beta} is outside (0, 1)")
    return -math.log(1 - beta) * f_ref / (2 * math.pi)


# ==============================================================================
# Worst case
# ==============================================================================

def worst(values, key=None):
    """Entry with the largest key(value) (the value itself by default), as
    (position, value). A mapping gives (its key, value). Ties go to the first."""
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick a worst case from")
    scores = [float(key(value) if key else value) for _, value in items]
    if any(math.isnan(score) for score in scores):
        raise ValueError("NaN among the values")
    return items[int(np.argmax(scores))]
