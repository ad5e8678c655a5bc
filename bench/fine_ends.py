#!/usr/bin/env python3
# ==============================================================================
# fine_ends.py              fine pair ends: steps, range and tail headroom
# ==============================================================================
"""Run bench/fine_pair_ends.cir at one corner, or measure a run folder that
holds its ends.txt, and print the figures as name = value lines."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
from measure import amplitude, differential_crossings, mean_frequency, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "fine_pair_ends.cir"
WAVES = "ends.txt"
VECTORS = ["v(tankp)", "v(tankn)", "v(ct)", "sp", "sn", "satp", "satn", "ifine"]

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# Windows in the deck's order as (code, gain).  The first window and the gain
# holds are read at their ends, GUARD before the next change, because the
# oscillator's start and each jump of the gain code move ct for 50 to 80 ns.
# Every other code window is read from SETTLE after its start.

WINDOWS = [(0, 8), (1, 8), (32, 8), (33, 8), (63, 8), (64, 8), (0, 0), (0, 15)]
SETTLE = 5e-9
GUARD = 0.5e-9
PERIODS = 40
PERIOD_NOMINAL = 0.25e-9
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# The first window and the gain holds count as settled where ct's mean over
# each moved by no more than CT_DRIFT from the span of equal length just before
# it, and the gain holds' ct lies within CT_OFFSET of the first window's.  The
# code windows are left out, because the span before them holds the previous
# code and a jump of 31 units moves ct by about 2 mV for good.  tap_reg's own
# load regulation between gain codes is about 1 mV.
CT_DRIFT = 2e-3
CT_OFFSET = 5e-3


def _seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)s?", text.strip())
    if not match:
        raise ValueError(f"cannot read the time {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def schedule(deck_text):
    """Measurement windows (code, gain, start, stop) from the deck's tstart,
    twin and tgain. Raises if the deck does not set all three."""
    found = {}
    for name in ("tstart", "twin", "tgain"):
        match = re.search(rf"^\.param\b.*\b{name}=(\S+)", deck_text, re.MULTILINE)
        if not match:
            raise ValueError(f"the deck sets no {name}")
        found[name] = _seconds(match.group(1))
    tstart, twin, tgain = found["tstart"], found["twin"], found["tgain"]
    length = PERIODS * PERIOD_NOMINAL
    if SETTLE + length > twin or 2 * length + GUARD > min(tstart, tgain):
        raise ValueError(f"windows of {twin:.3e} s and holds of {tgain:.3e} s "
                         f"after {tstart:.3e} s are too short to read")
    codes = sum(1 for _, gain in WINDOWS if gain == 8)
    windows = []
    for index, (code, gain) in enumerate(WINDOWS):
        if index == 0:
            start = tstart - GUARD - length
        elif index < codes:
            start = tstart + (index - 1) * twin + SETTLE
        else:
            start = tstart + (codes - 1) * twin + (index - codes + 1) * tgain - GUARD - length
        windows.append((code, gain, start, start + length))
    return windows


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def time_mean(time, value, start, stop):
    """Trapezoidal mean of value over (start, stop), ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def window_figures(data, start, stop):
    """Frequency, its drift across the window, ct, level, amplitude, trough,
    the smaller tail headroom and the fine pair's current of one window."""
    time = data["time"]
    plus, minus = data["v(tankp)"], data["v(tankn)"]
    rise = differential_crossings(time, plus, minus, "rise", (start, stop), minimum=PERIODS // 2)
    middle = (start + stop) / 2
    early = mean_frequency(rise[rise <= middle])
    late = mean_frequency(rise[rise >= middle])
    level = time_mean(time, (plus + minus) / 2, start, stop)
    peak = amplitude(time, plus - minus, (start, stop))
    headroom = min(time_mean(time, data["sp"] - data["satp"], start, stop),
                   time_mean(time, data["sn"] - data["satn"], start, stop))
    current = time_mean(time, data["ifine"], start, stop)
    ct = time_mean(time, data["v(ct)"], start, stop)
    before = time_mean(time, data["v(ct)"], 2 * start - stop, start)
    return {"freq_hz": mean_frequency(rise), "drift_khz": (late - early) / 1e3,
            "ct_v": ct, "ct_drift_mv": (ct - before) * 1e3, "level_v": level,
            "amplitude_v": peak, "trough_v": level - peak / 2,
            "headroom_v": headroom, "current_ma": current * 1e3}


def figures(data, windows):
    """Every printed figure, in print order."""
    each = [(code, gain, window_figures(data, start, stop)) for code, gain, start, stop in windows]
    tuning = [(code, values) for code, gain, values in each if gain == 8]
    result = {}
    for code, gain, values in each:
        for name, value in values.items():
            result[f"gain{gain}_code{code}_{name}"] = value

    # steps along the code, in kHz a unit
    steps = []
    for (first, low), (last, high) in zip(tuning[:-1], tuning[1:]):
        step = (low["freq_hz"] - high["freq_hz"]) / (last - first) / 1e3
        name = f"step_{first}_khz" if last == first + 1 else f"step_{first}_to_{last}_khz"
        result[name] = step
        steps.append(step)
    result["step_min_khz"] = min(steps)
    result["steps_positive"] = int(all(step > 0 for step in steps))
    result["range_mhz"] = (tuning[0][1]["freq_hz"] - tuning[-1][1]["freq_hz"]) / 1e6

    # worst over the codes at gain 8, then the other gains
    result["ct_v"] = tuning[0][1]["ct_v"]
    result["level_v"] = tuning[0][1]["level_v"]
    result["amplitude_v"] = tuning[0][1]["amplitude_v"]
    result["trough_v"] = min(values["trough_v"] for _, values in tuning)
    result["headroom_v"] = min(values["headroom_v"] for _, values in tuning)
    for code, gain, values in each:
        if gain != 8:
            result[f"headroom_gain{gain}_v"] = values["headroom_v"]
            result[f"level_gain{gain}_v"] = values["level_v"]

    # ct settled in the first window and the gain holds
    reference = tuning[0][1]["ct_v"]
    holds = [values for _, gain, values in each if gain != 8]
    result["ct_drift_max_mv"] = max(abs(values["ct_drift_mv"]) for values in [tuning[0][1]] + holds)
    result["ct_offset_max_mv"] = max(abs(values["ct_v"] - reference) for values in holds) * 1e3
    result["ct_settled"] = int(result["ct_drift_max_mv"] <= CT_DRIFT * 1e3
                               and result["ct_offset_max_mv"] <= CT_OFFSET * 1e3)
    return result


def unsettled(result):
    """Checked windows whose ct had not settled, as text, or an empty string."""
    first = "gain{1}_code{0}".format(*WINDOWS[0])
    holds = ["gain{1}_code{0}".format(code, gain) for code, gain in WINDOWS if gain != 8]
    names = []
    for window in [first] + holds:
        drift = result[f"{window}_ct_drift_mv"]
        if abs(drift) > CT_DRIFT * 1e3:
            names.append(f"{window}_ct_drift_mv = {drift:.2f}")
    for window in holds:
        level = result[f"{window}_ct_v"]
        if abs(level - result["ct_v"]) > CT_OFFSET:
            names.append(f"{window}_ct_v = {level:.4f} against {result['ct_v']:.4f}")
    return ", ".join(names)


def measure(folder, deck=DECK):
    data = read_wrdata(Path(folder) / WAVES, VECTORS)
    return figures(data, schedule(Path(deck).read_text()))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corner.corners()))
    parser.add_argument("--dir", help="run folder (default build/run/fine_pair_ends/CORNER)")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the run folder's ends.txt without simulating")
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build" / "run" / "fine_pair_ends" / args.corner)
    deck = Path(args.deck).resolve()
    try:
        if not args.measure_only:
            corner.prepare(folder, args.corner)
            corner.run(deck, folder)
        result = measure(folder, deck)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"fine_ends: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not result["ct_settled"]:
        print(f"fine_ends: ct has not settled: {unsettled(result)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
