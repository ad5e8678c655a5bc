#!/usr/bin/env python3
# ==============================================================================
# tune.py                   tune bench: band span, overlap and fine range
# ==============================================================================
"""The extreme bands and every band whose fine range meets 3.90 to 4.10 GHz,
at fine 0 and fine 63 and the gain code that GAIN picks at the corner, in
one stepped transient of the oscillator with its loads.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD.  For development, --corner writes its own
header."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

SETTLE = 1.75e-9
READ = 1.25e-9
MINIMUM = 3                 # periods in a window, down to 3.4 GHz
PREAMBLE = 25e-9            # from GAIN's check run, at its gain
JUMP = 6e-9                 # settle after a jump across many bands

# An opened bit's plates charge to vdd through the coil from ct, and the
# tank follows ct while tap_reg recovers, so a step that opens bits waits
# for the largest of them.  10 ns after bit 5 opens the tank is within
# 0.3 MHz at every corner, against 100 kHz after 26 ns.
OPEN_WAIT = (SETTLE, 3e-9, 4e-9, 6e-9, 8e-9, 10e-9)


def wait(before, after, settle):
    """Settle before reading band `after` when coming from band `before`."""
    opened = before & ~after
    if not opened:
        return settle
    return max(settle, OPEN_WAIT[opened.bit_length() - 1])


def band_figures(table, window=tuning.WINDOW):
    """Figures from {band: (f at fine 0, f at fine 63)} in Hz.  The bands
    judged are those whose fine range meets the window; the table must hold
    a band beyond each end of them, or the end bands, so that none is
    missed."""
    bands = sorted(table)
    for band in bands:
        high, low = table[band]
        if not high > low:
            raise ValueError(f"fine 63 is not slower than fine 0 at band {band}")
    for below, above in zip(bands[:-1], bands[1:]):
        if table[above][0] >= table[below][0]:
            raise ValueError(f"band {above} is not slower than band {below}")
    meets = [band for band in bands if table[band][1] <= window[1] and table[band][0] >= window[0]]
    if not meets:
        raise ValueError("no band meets the output window")
    if not all(band in table for band in range(meets[0], meets[-1] + 1)):
        raise ValueError(f"bands {meets[0]} to {meets[-1]} meet the window but some were not run")
    for end, outside in ((meets[0], meets[0] - 1), (meets[-1], meets[-1] + 1)):
        if 0 <= outside <= 63 and outside not in table:
            raise ValueError(f"band {end} meets the window and band {outside} beside it was not run")
    ranges = {band: table[band][0] - table[band][1] for band in meets}
    pairs = list(zip(meets[:-1], meets[1:]))
    if not pairs:
        raise ValueError("only one band meets the output window")
    steps = {below: ((table[below][0] - table[above][0]) + (table[below][1] - table[above][1])) / 2
             for below, above in pairs}
    overlaps = {below: table[above][0] - table[below][1] for below, above in pairs}
    largest = max(steps, key=steps.get)
    return {
        "band_first": meets[0], "band_last": meets[-1],
        "fine_range_min_mhz": min(ranges.values()) / 1e6,
        "band_step_max_mhz": steps[largest] / 1e6,
        "band_step_max_band": largest,
        "overlap_min_mhz": min(overlaps.values()) / 1e6,
        "fine_range_ratio": min(ranges.values()) / steps[largest],
    }


def sweep_bands(visit):
    """The bands of each sweep: a lead band one below the first, then visit."""
    return ([visit[0] - 1] if visit[0] > 0 else []) + list(visit)


def sweep_codes(gain, visit):
    """Band 0 at fine 0 from the operating point, where every bit is open,
    then the bands at fine 0 and again at fine 63, each sweep rising from a
    lead band one below the first, and band 63 at fine 63 last; with the
    settle before each.  Within a sweep every band follows a band step, so
    what is left of the step in each window is alike and cancels from the
    fine ranges, overlaps and band steps."""
    codes = [(0, 0, gain)]
    for fine in (0, 63):
        for band in sweep_bands(visit):
            codes.append((band, fine, gain))
    if visit[-1] != 63:
        codes.append((63, 63, gain))
    settles = []
    for (before, _, _), (after, _, _) in zip(codes[:-1], codes[1:]):
        step = SETTLE if abs(after - before) == 1 else JUMP
        settles.append(wait(before, after, step))
    return codes, settles


def run(setting, every=False):
    found = tuning.gain_first(setting)
    gain = tuning.gain_second(setting, found["first"])
    visit = list(range(64)) if every else tuning.bands_to_visit(found["low"], found["high"], margin=2)
    bands = sweep_bands(visit)
    codes, settles = sweep_codes(gain, visit)
    read = setting.stepped(f"sweep_gain{gain}", codes, settles, PREAMBLE, READ, MINIMUM)
    values = [frequency for frequency, _ in read]
    high = dict(zip(bands, values[1:1 + len(bands)]))
    low = dict(zip(bands, values[1 + len(bands):1 + 2 * len(bands)]))
    table = {band: (high[band], low[band]) for band in bands}
    ends = {0: values[0], 63: values[-1]}
    if len(values) != 1 + 2 * len(bands) + (visit[-1] != 63):
        raise RuntimeError(f"{len(values)} windows read for {len(bands)} bands")
    with open(setting.folder / "tuning.csv", "w") as stream:
        stream.write("band,f_fine0_hz,f_fine63_hz\n")
        for band in bands:
            stream.write(f"{band},{high[band]:.9e},{low[band]:.9e}\n")
        stream.write(f"0,{ends[0]:.9e},\n63,,{ends[63]:.9e}\n")
    printed = {"gain_code": gain, "gain_first": found["first"],
               "f_max_ghz": max(ends[0], *high.values()) / 1e9,
               "f_min_ghz": min(ends[63], *low.values()) / 1e9}
    printed.update(band_figures(table))
    printed["cpu_minutes"] = sum(setting.cpu.values()) / 60
    return printed


def main():
    parser = tuning.arguments(__doc__)
    parser.add_argument("--every-band", action="store_true", help="all 64 bands, for the tuning curves")
    parser.add_argument("--real-div2", action="store_true",
                        help="development run with div2 itself on the tank, to check its stand-in")
    args = parser.parse_args()
    if args.real_div2 and not args.corner:
        raise SystemExit("tune: --real-div2 needs --corner, since signoff's netlist holds no div2")
    setting = tuning.Setting("tune", args.corner, args.dir, div2=args.real_div2)
    return 0 if tuning.report(setting, "tune", lambda: run(setting, args.every_band)) else 1


if __name__ == "__main__":
    sys.exit(main())
