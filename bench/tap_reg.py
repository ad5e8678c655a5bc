#!/usr/bin/env python3
# ==============================================================================
# tap_reg.py                centre-tap regulator figures from its testbench
# ==============================================================================
"""Run bench/tap_reg.cir at one corner, in its events and tones cases, and
print the regulator's figures as name = value lines."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tap_reg.cir"

# ------------------------------------------------------------------------------
# Deck schedule and limits of the figures
# ------------------------------------------------------------------------------
RATIO = 0.64
FREF = 125e6
TRAMP, TKICK, TGAIN, TBACK, TINJ, TSTOP = 100e-9, 550e-9, 650e-9, 780e-9, 910e-9, 1.04e-6
TONES = {"62m5": 62.5e6, "125m": 125e6}
PUSH = 93.75e6
TONE_WINDOW = (64e-9, 128e-9)
FINAL = 40e-9
BAND = 2e-3
VDSAT = "@m.xtap.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
NAMES = ["ct", "tankp", "tankn", "vdd", "xtap.gate", VDSAT]


# ==============================================================================
# Figures
# ==============================================================================

def uniform(t, v, window, step):
    """v resampled on a uniform grid of the given step across the window."""
    time, (value,) = measure._waveform(t, v)
    start, stop = measure._span(time, window)
    grid = np.arange(start, stop, step)
    if grid.size < 4:
        raise ValueError(f"window ({start:.6e}, {stop:.6e}) holds under 4 steps of {step:g}")
    return grid, np.interp(grid, time, value)


def smooth(t, v, span, window=None):
    """Centred moving mean of v over span seconds, on a uniform grid.

    The ends lose half a span each, so no value rests on padding."""
    grid, value = uniform(t, v, window, span / 64)
    kernel = np.ones(64) / 64
    mean = np.convolve(value, kernel, mode="valid")
    return grid[32:32 + mean.size], mean


def settling(t, v, start, stop, final=FINAL, band=BAND):
    """Final level, peak deviation, overshoot and settling time of v after start.

    The final level is the mean over the last `final` seconds before stop.
    The peak is the signed deviation of largest size; the overshoot is the
    largest excursion past the final level on the other side of the peak,
    zero when there is none. Settling runs from start to the last time the
    deviation exceeds band, and raises if that falls inside the final span."""
    time, (value,) = measure._waveform(t, v)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"under 4 samples in ({start:.6e}, {stop:.6e})")
    time, value = time[inside], value[inside]
    level = float(np.mean(value[time >= stop - final]))

    deviation = value - level
    where = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[where])
    after = -np.sign(peak) * deviation[where:]
    overshoot = float(max(after.max(), 0.0))

    out = np.flatnonzero(np.abs(deviation) > band)
    settle = float(time[out[-1]] - start) if out.size else 0.0
    if out.size and time[out[-1]] >= stop - final:
        raise ValueError(f"not settled within {band * 1e3:g} mV by {stop - final:.6e} s")
    return {"final": level, "peak": peak, "overshoot": overshoot, "settle": settle}


def tones(t, v, frequencies, window, step=5e-12):
    """Complex amplitude of each tone in v, by least squares over the window.

    v is resampled uniformly, and a constant and a slope are fitted with the
    tones. The amplitude is the peak of the sine; the phase is that of a cosine."""
    grid, value = uniform(t, v, window, step)
    columns = [np.ones_like(grid), grid - grid[0]]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return {frequency: complex(solution[2 + 2 * index], -solution[3 + 2 * index])
            for index, frequency in enumerate(frequencies)}


def frequency_tones(t, vp, vn, frequencies, window):
    """Complex frequency deviation of the tank at each tone, and its mean.

    Each period between rising crossings gives one frequency sample at its
    middle; a constant, a slope and the tones are fitted to them."""
    edges = measure.differential_crossings(t, vp, vn, "rise", window, minimum=16)
    middle = (edges[1:] + edges[:-1]) / 2
    sample = 1 / np.diff(edges)
    columns = [np.ones_like(middle), middle - middle[0]]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * middle), np.sin(2 * math.pi * frequency * middle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    found = {frequency: complex(solution[2 + 2 * index], -solution[3 + 2 * index])
             for index, frequency in enumerate(frequencies)}
    return found, float(np.mean(sample))


def sideband_dbc(deviation, modulation):
    """Each first sideband of a narrow-band FM of peak deviation at modulation."""
    if deviation <= 0 or modulation <= 0:
        raise ValueError("deviation and modulation must be positive")
    return 20 * math.log10(deviation / (2 * modulation))


def pushing(deviation, ripple):
    """Tank frequency per volt of ct from the two phasors, signed by their phase."""
    if abs(ripple) == 0:
        raise ValueError("no ct ripple at the pushing tone")
    ratio = deviation / ripple
    return math.copysign(abs(ratio), ratio.real)


# ==============================================================================
# Cases
# ==============================================================================

def events_figures(data):
    t, ct = data["time"], data["ct"]
    vdd = float(np.mean(data["vdd"][t > TRAMP]))
    # the moving mean sees a step half a span early, so each event ends there
    span = 1 / FREF
    grid, level = smooth(t, ct, span)
    figures = {}
    steps = {"powerup": (TRAMP, TKICK), "gain_up": (TGAIN, TBACK),
             "gain_down": (TBACK, TINJ), "inj": (TINJ, TSTOP)}
    problems = []
    for name, (start, stop) in steps.items():
        try:
            found = settling(grid, level, start, min(stop - span / 2, grid[-1]))
        except ValueError as error:
            problems.append(f"{name}: {error}")
            continue
        figures[f"ct_{name}_final_v"] = found["final"]
        figures[f"ct_{name}_peak_mv"] = found["peak"] * 1e3
        figures[f"ct_{name}_overshoot_mv"] = found["overshoot"] * 1e3
        figures[f"ct_{name}_settle_ns"] = found["settle"] * 1e9
    figures["ct_target_v"] = RATIO * vdd

    # the tank must run before the gain step
    vdiff = data["tankp"] - data["tankn"]
    figures["amp_gain0_v"] = measure.amplitude(t, vdiff, (TGAIN - 20e-9, TGAIN))
    figures["amp_gain15_v"] = measure.amplitude(t, vdiff, (TBACK - 20e-9, TBACK))

    # pass device at gain 15
    margin = (data["vdd"] - ct) - np.abs(data[VDSAT])
    _, smoothed = smooth(t, margin, 1 / FREF, (TBACK - FINAL - 8e-9, TBACK))
    figures["pass_margin_gain15_v"] = float(smoothed.min())
    return figures, problems


def tones_figures(data):
    t, ct = data["time"], data["ct"]
    inside = (t >= TONE_WINDOW[0]) & (t <= TONE_WINDOW[1])
    figures = {}
    vdd = float(np.mean(data["vdd"][inside]))
    grid, level = uniform(t, ct, TONE_WINDOW, 5e-12)
    figures["ct_v"] = float(np.mean(level))
    figures["ct_target_v"] = RATIO * vdd
    figures["ct_error_mv"] = (figures["ct_v"] - figures["ct_target_v"]) * 1e3
    _, margin = uniform(t, (data["vdd"] - ct) - np.abs(data[VDSAT]), TONE_WINDOW, 5e-12)
    figures["pass_margin_v"] = float(np.mean(margin))
    figures["amp_v"] = measure.amplitude(t, data["tankp"] - data["tankn"], TONE_WINDOW)

    frequencies = list(TONES.values()) + [PUSH]
    ripple = tones(t, ct, frequencies, TONE_WINDOW)
    deviation, mean = frequency_tones(t, data["tankp"], data["tankn"], frequencies, TONE_WINDOW)
    figures["freq_ghz"] = mean / 1e9
    for name, frequency in TONES.items():
        figures[f"ripple_{name}_mv"] = abs(ripple[frequency]) * 1e3
        figures[f"deviation_{name}_khz"] = abs(deviation[frequency]) / 1e3
        figures[f"sideband_{name}_dbc"] = sideband_dbc(abs(deviation[frequency]), frequency)
    figures["ripple_push_mv"] = abs(ripple[PUSH]) * 1e3
    figures["pushing_mhz_per_v"] = pushing(deviation[PUSH], ripple[PUSH]) / 1e6
    return figures, []


CASES = {"events": (1, events_figures), "tones": (0, tones_figures)}


def run_case(name, corner_name, folder):
    events, figures_of = CASES[name]
    folder = corner.prepare(Path(folder) / name, corner_name)
    (folder / "case.spice").write_text(f".param events={events}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner.run(DECK, folder)
    minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    data = measure.read_wrdata(folder / "waves.txt", NAMES)
    figures, problems = figures_of(data)
    figures[f"cpu_minutes_{name}"] = minutes
    return figures, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corner.corners()))
    parser.add_argument("--dir", help="run folder (default build/run/tap_reg/CORNER)")
    parser.add_argument("--case", choices=sorted(CASES), action="append",
                        help="case to run, repeatable (default both)")
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build" / "run" / "tap_reg" / args.corner)
    problems = []
    for name in args.case or ["tones", "events"]:
        try:
            figures, found = run_case(name, args.corner, folder)
        except (RuntimeError, ValueError, FileNotFoundError) as error:
            problems.append(f"{name}: {error}")
            continue
        problems += found
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
    for problem in problems:
        print(f"failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
