#!/usr/bin/env python3
# ==============================================================================
# fine.py                   fine bench: all 64 fine steps at GAIN's code
# ==============================================================================
"""Every fine code from 0 to 64 at the band nearest 32 x fREF and the gain
code that GAIN picks at the corner, in one stepped transient of the
oscillator with its loads; each step from averaged periods.

Under signoff the corner and sample come from SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.  For development, --corner
writes its own header."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

CODES = 65
KNOWN = 0.05                # each step known within 5 %
READ = 1.25e-9              # five periods a code
SETTLE = 1.5e-9
MINIMUM = 3                 # whole periods that a window must hold


def step_figures(frequencies, drifts):
    """Steps along the code (Hz, positive where the code slows the tank),
    each step's uncertainty, and the figures printed from them.  What is
    left of the settling in a window reads as its drift (late half less
    early half), so a step is uncertain by the change of drift between its
    two windows, which is held against the mean step: a step near zero is
    then still known to a twentieth of a step."""
    frequencies = np.asarray(frequencies, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 3 or len(drifts) != len(frequencies):
        raise ValueError("steps need three or more codes, with a drift for each")
    steps = frequencies[:-1] - frequencies[1:]
    error = np.abs(drifts[:-1] - drifts[1:])
    mean = float(np.mean(steps))
    if mean <= 0:
        raise ValueError("the fine range is not positive")
    relative = error / mean
    largest, smallest = int(np.argmax(steps)), int(np.argmin(steps))
    return {
        "steps_hz": steps,
        "step_max_khz": steps[largest] / 1e3,
        "step_max_code": largest,
        "step_min_khz": steps[smallest] / 1e3,
        "step_min_code": smallest,
        "step_mean_khz": mean / 1e3,
        "step_spread_pct": float(np.max(np.abs(steps - mean)) / mean * 100),
        "range_mhz": (frequencies[0] - frequencies[-1]) / 1e6,
        "step_error_pct": float(np.max(relative) * 100),
    }


def run(setting):
    first = tuning.gain_first(setting)
    gain = tuning.gain_second(setting, first["first"])
    band = tuning.band_nearest(first["low"], first["high"])
    codes = [(band, code, gain) for code in range(CODES)]
    high, low = first["high"](band), first["low"](band)
    expected = [high - (high - low) * code / 63 for code in range(1, CODES)]
    settles = tuning.whole_periods(tuning.lead_settles(CODES - 1, settle=SETTLE), READ, expected)
    found = setting.stepped("sweep", codes, settles, read=READ, minimum=MINIMUM)
    frequencies = [frequency for frequency, _ in found]
    drifts = [drift for _, drift in found]
    figures = step_figures(frequencies, drifts)
    steps = figures.pop("steps_hz")
    with open(setting.folder / "steps.csv", "w") as stream:
        stream.write("code,frequency_hz,drift_hz,step_hz\n")
        for code, (frequency, drift) in enumerate(found):
            step = f"{steps[code]:.6e}" if code < len(steps) else ""
            stream.write(f"{code},{frequency:.9e},{drift:.4e},{step}\n")
    printed = {"gain_code": gain, "gain_first": first["first"], "band": band,
               "f_code0_ghz": frequencies[0] / 1e9, "f_code64_ghz": frequencies[-1] / 1e9}
    printed.update(figures)
    printed["cpu_minutes"] = sum(setting.cpu.values()) / 60
    return printed


def main():
    parser = tuning.arguments(__doc__)
    parser.add_argument("--seed", type=int, help="development run: one mismatch sample")
    args = parser.parse_args()
    setting = tuning.Setting("fine", args.corner, args.dir, args.seed)
    printed = tuning.report(setting, "fine", lambda: run(setting))
    if printed is None:
        return 1
    if printed["step_error_pct"] > KNOWN * 100:
        print(f"fine: a step is known only within {printed['step_error_pct']:.1f} % of the mean step",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
